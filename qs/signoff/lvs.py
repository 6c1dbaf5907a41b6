"""LVS with the kit's own deck (run_lvs.py) against the hand-written CDL."""
import subprocess
import sys
from pathlib import Path

from qs import paths


def run(gds, cdl, topcell, run_dir):
    """Run the kit's LVS; return (match, report text)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    # run_lvs.py reports the errors of every log in its run folder: start empty
    for old in [*run_dir.glob("*.lvsdb"), *run_dir.glob("*.log"), *run_dir.glob("*.cir")]:
        old.unlink()
    cmd = [paths.PYTHON_EXE, str(paths.LVS_SCRIPT), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={topcell}", f"--run_dir={run_dir}"]
    p = subprocess.run(cmd, capture_output=True, text=True)
    text = p.stdout + p.stderr
    (run_dir / "run_lvs.out").write_text(text)
    if not list(run_dir.glob("*.lvsdb")):
        raise RuntimeError(f"LVS did not run (exit {p.returncode}); see {run_dir}/run_lvs.out")
    # run_lvs.py exits 0 either way; its verdict is in the report
    match = "Congratulations! Netlists match" in text and "don't match" not in text
    return match, text


def device_mismatches(run_dir):
    """[(layout device, schematic device, {param: (layout, schematic)})] of every device
    pair the last LVS run in run_dir did not match cleanly (a parameter differs, or
    one side is missing: its name is None). Parameters listed are those that differ."""
    import klayout.db as db
    dbs = sorted(Path(run_dir).glob("*.lvsdb"))
    if not dbs:
        raise RuntimeError(f"no LVS database in {run_dir}")
    lvsdb = db.LayoutVsSchematic()
    lvsdb.read(str(dbs[0]))
    xref = lvsdb.xref()
    out = []
    for cp in xref.each_circuit_pair():
        for dp in xref.each_device_pair(cp):
            if dp.status() == db.NetlistCrossReference.Match:
                continue
            a, b = dp.first(), dp.second()
            names = [p.name for p in (a or b).device_class().parameter_definitions()]
            diff = {n: (a.parameter(n) if a else None, b.parameter(n) if b else None) for n in names}
            diff = {n: v for n, v in diff.items() if v[0] is None or v[1] is None or abs(v[0] - v[1]) > 1e-9}
            out.append((a.expanded_name() if a else None, b.expanded_name() if b else None, diff))
    return out


if __name__ == "__main__":
    cell = sys.argv[1]
    ok, _ = run(paths.BUILD / "gds" / f"{cell}.gds", paths.CDL / f"{cell}.cdl", cell, paths.build("lvs", cell))
    print(f"{cell}: {'match' if ok else 'MISMATCH'}")
    sys.exit(0 if ok else 1)
