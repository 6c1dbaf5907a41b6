"""The one Icarus Verilog runner: a testbench text plus a model, specify delays on."""
import subprocess
from pathlib import Path


def run(tb_text, model, run_dir):
    """Compile and run; return vvp's standard output. Raises with the log on any error."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "tb.v").write_text(tb_text)
    log = run_dir / "icarus.out"
    p = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", "tb.vvp", "tb.v", str(Path(model).resolve())],
                       cwd=run_dir, capture_output=True, text=True)
    q = p if p.returncode or p.stderr else subprocess.run(["vvp", "-n", "tb.vvp"], cwd=run_dir,
                                                          capture_output=True, text=True)
    log.write_text(p.stdout + p.stderr + (q.stdout + q.stderr if q is not p else ""))
    if p.returncode or p.stderr or q.returncode:
        raise RuntimeError(f"Icarus failed, see {log}")
    return q.stdout
