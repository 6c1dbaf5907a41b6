"""DRC with the kit's own deck (run_drc.py, full rule set, no density)."""
import subprocess
import sys
from pathlib import Path

from qs import paths


def violations(lyrdb):
    """{rule: count} of a KLayout report database."""
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("")
    db.load(str(lyrdb))
    return {c.name(): c.num_items() for c in db.each_category() if c.num_items()}


def run(gds, topcell, run_dir, threads=1):
    """Run the kit's DRC; return {rule: count} (empty when clean). Fails loudly if it did not run.

    The deck's thread count (its --density_thr switch sets it for every rule)
    defaults to one: runs are parallel as processes, and KLayout's tiling
    threads were seen to crash (signal 11) on a loaded 8-core host."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    cmd = [paths.PYTHON_EXE, str(paths.DRC_SCRIPT), f"--path={gds}", f"--topcell={topcell}",
           "--no_density", f"--density_thr={threads}", f"--run_dir={run_dir}"]
    p = subprocess.run(cmd, capture_output=True, text=True)
    (run_dir / "run_drc.out").write_text(p.stdout + p.stderr)
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise RuntimeError(f"DRC did not run (exit {p.returncode}); see {run_dir}/run_drc.out")
    found = {}
    for d in dbs:
        for rule, n in violations(d).items():
            found[rule] = found.get(rule, 0) + n
    if p.returncode and not found:
        raise RuntimeError(f"DRC failed without a report (exit {p.returncode}); see {run_dir}/run_drc.out")
    return found


if __name__ == "__main__":
    gds, top = sys.argv[1], sys.argv[2]
    v = run(gds, top, paths.build("drc", top))
    print(f"{top}: {'clean' if not v else v}")
    sys.exit(1 if v else 0)
