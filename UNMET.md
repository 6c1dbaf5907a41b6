# Figures not yet met

The one list of what the project has not met yet. `.ci/run` prints it; no
release is cut while it holds a row.

| # | figure | where | since |
|---|---|---|---|
