"""Parasitic extraction with Magic: GDS -> SPICE subcircuit with coupling caps.

Magic reads the GDS with the kit's magicrc, extracts devices as the kit's
sg13_lv_nmos/sg13_lv_pmos subcircuit instances (X lines) and keeps every
capacitance (cthresh 0). Nets take their names from labels: pin labels
(text on x/25 over a pin shape x/2) become ports, text-only labels such as
n1/n2 just name the inner net. The port order is then set to the cell's pin
order so that benches connecting by position see what the CDL shows.

    python3 -m qs.signoff.pex            # every cell, from build/gds/<cell>.gds
"""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from qs import paths
from qs.cells import CELLS, NAMES, pins
from qs.signoff import spice

SCRIPT = paths.ROOT / "magic" / "extract.tcl"


def gds_path(cell):
    return paths.BUILD / "gds" / f"{cell}.gds"


def extract(gds_path, cell, out_dir=None):
    """Extract `cell` of `gds_path`; return the netlist (default build/pex/<cell>.spice)."""
    gds_path = Path(gds_path).resolve()
    if not gds_path.is_file():
        raise FileNotFoundError(f"no GDS {gds_path}")
    target = Path(out_dir) / f"{cell}.spice" if out_dir else spice.pex_netlist(cell)
    # .ext files stay out of the result folder; one work folder per result folder, so
    # copies of one cell extract side by side
    work = paths.build("pex", "work", cell) if out_dir is None else paths.build(Path(out_dir) / "magic_work")
    for f in work.glob("*"):
        f.unlink()
    env = dict(os.environ, QS_GDS=str(gds_path), QS_CELL=cell, QS_OUT=str(work))
    log = work / "magic.log"
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(paths.MAGICRC),
                        str(SCRIPT)], env=env, cwd=work, stdin=subprocess.DEVNULL,
                       capture_output=True, text=True, timeout=600)
    log.write_text(p.stdout + p.stderr)
    raw = work / f"{cell}.spice"
    if p.returncode != 0 or not raw.is_file():
        raise RuntimeError(f"magic extraction of {cell} failed, see {log}")
    text = raw.read_text()
    if not re.search(rf"^\.subckt {re.escape(cell)}\b", text, re.M):
        raise RuntimeError(f"{cell} not found in {gds_path} (see {log})")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(canonical_caps(order_ports(text, cell)))
    return target


def canonical_caps(text):
    """Parasitic capacitors in a fixed order (by the two node names), each written
    with its nodes in name order, renumbered.

    Magic writes the same capacitors in a different order, and with their two
    nodes either way round, from run to run;
    ngspice's results then differ in the last digits, and a figure that is a
    small difference of large ones (internal power at heavy loads) by
    percent. A canonical netlist makes every bench repeat exactly."""
    lines = text.splitlines()
    caps = [ln.split() for ln in lines if re.match(r"C\d+\s", ln)]
    if not caps:
        return text
    first = next(i for i, ln in enumerate(lines) if re.match(r"C\d+\s", ln))
    rest = [ln for ln in lines if not re.match(r"C\d+\s", ln)]
    caps = sorted((*sorted(f[1:3]), *f[3:]) for f in caps)
    body = [" ".join([f"C{i}", *f]) for i, f in enumerate(caps)]
    return "\n".join(rest[:first] + body + rest[first:]) + "\n"


def order_ports(text, cell):
    """Put the ports in the cell's pin order; leave them as Magic wrote them if the
    set differs (the tests then report the mismatch instead of hiding it)."""
    if cell not in CELLS:
        return text
    text = re.sub(r"\n\+", " ", text)   # .subckt lines may be continued
    want = pins(cell)

    def fix(m):
        have = m.group(2).split()
        return m.group(1) + " ".join(want if sorted(have) == sorted(want) else have)
    return re.sub(rf"^(\.subckt {re.escape(cell)} )(.*)$", fix, text, count=1, flags=re.M)


def main(argv):
    from qs import paths
    if not paths.has_kit():
        # the tests then report nokit themselves (a failure in CI)
        print("nokit: no extraction without the kit and Magic")
        return 0
    cells = argv or NAMES
    bad = 0
    for cell in cells:
        t = time.time()
        try:
            out = extract(gds_path(cell), cell)
            print(f"{cell}: {out} ({time.time() - t:.1f} s)")
        except (OSError, RuntimeError) as e:
            print(f"{cell}: FAILED {e}")
            bad += 1
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
