"""The one ngspice runner: corners, DUT netlists, instance lines, batch runs.

Every bench (function, memory effect, characterisation, arc checks) goes
through here so that corners, model cards and threading are set in one place.
"""
import os
import re
import subprocess
from pathlib import Path

from qs import paths

# Corners as the kit's Liberty files name them.
CORNERS = {
    "typ": dict(lib="mos_tt", vdd=1.2, temp=25.0, name="typ_1p20V_25C"),
    "slow": dict(lib="mos_ss", vdd=1.08, temp=125.0, name="slow_1p08V_125C"),
}


def header(corner):
    c = CORNERS[corner]
    return (f"* corner {c['name']}\n"
            f".lib cornerMOSlv.lib {c['lib']}\n"
            f".temp {c['temp']}\n"
            f".param vdd={c['vdd']}\n")


def cdl_netlist(cell):
    """The hand-written CDL turned into an ngspice subcircuit (M lines -> X lines)."""
    src = paths.CDL / f"{cell}.cdl"
    out = paths.build("sim_cdl") / f"{cell}.spice"
    lines = []
    for ln in src.read_text().splitlines():
        if ln.startswith("*.PININFO"):
            continue
        lines.append(re.sub(r"^[Mm](\S+)", r"XM\1", ln))
    out.write_text("\n".join(lines) + "\n")
    return out


def pex_netlist(cell):
    """Magic's extracted netlist with parasitic capacitances (made by qs.signoff.pex)."""
    return paths.BUILD / "pex" / f"{cell}.spice"


def netlist(cell, source="pex"):
    return pex_netlist(cell) if source == "pex" else cdl_netlist(cell)


def subckt_ports(path, cell):
    """Port order of `.subckt cell ...` in a netlist file (continuation lines joined)."""
    text = Path(path).read_text()
    text = re.sub(r"\n\+", " ", text)
    for ln in text.splitlines():
        f = ln.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1] == cell:
            return [p for p in f[2:] if "=" not in p]
    raise ValueError(f"no .subckt {cell} in {path}")


def instance(name, cell, path, conn):
    """An X line that connects by port name, whatever order the netlist uses."""
    ports = subckt_ports(path, cell)
    missing = [p for p in ports if p not in conn]
    if missing:
        raise ValueError(f"{cell}: no connection for {missing}")
    return f"{name} " + " ".join(conn[p] for p in ports) + f" {cell}"


def workers(n=None, jobs=None):
    """Parallel ngspice runs: n, else $QS_WORKERS, else one per core this process may use
    (taskset, CI); never more than the jobs."""
    n = n or int(os.environ.get("QS_WORKERS", 0)) or len(os.sched_getaffinity(0))
    return max(1, min(n, jobs or n))


def run(deck, run_dir, name="deck"):
    """Run one batch ngspice job in run_dir; return (stdout, measures dict)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    # the kit's .spiceinit, plus one thread per run (runs are parallel, not threads)
    init = paths.SPICEINIT.read_text() + "\nset num_threads=1\n"
    (run_dir / ".spiceinit").write_text(init)
    sp = run_dir / f"{name}.sp"
    sp.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(paths.PDK_ROOT),
               OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", sp.name], cwd=run_dir, env=env,
                       capture_output=True, text=True)
    (run_dir / f"{name}.out").write_text(p.stdout + p.stderr)
    # an aborted analysis inside .control is reported on stderr and need not change the exit code
    if p.returncode != 0 or "simulation(s) aborted" in p.stdout + p.stderr:
        raise RuntimeError(f"ngspice failed in {run_dir}/{name}.out")
    return p.stdout, measures(p.stdout)


def measures(text):
    """`name = value` lines that .meas / meas print."""
    out = {}
    for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M):
        try:
            out[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    return out
