"""Memory-effect bench: inner-node voltages, energy and delay for every (previous, current) input pair.

The drive is the function bench's (qs.signoff.function): rails lag CLK by
function.LAG = 150 ps, so the previous value is still on the DPDN gates at the
start of precharge and leaves a value-dependent charge on the inner nodes.
One ngspice run per pair: SETTLE cycles of the previous value, the previous
value once more, the current value, then one more precharge.
"""
import json
import math
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from qs import paths
from qs.cells import CELLS
from qs.signoff import function as fn
from qs.signoff import spice

SETTLE = 2          # extra cycles of the previous value, so its history is repeated
REPORT = paths.REPORTS / "memory_effect.md"


def _pair(args):
    """One ngspice run; measurements of the last (current) cycle."""
    cell, netlist_path, corner, prev, cur, run_dir = args
    c = CELLS[cell]
    outs, inner = c["outputs"], c.get("inner", ())
    vdd = spice.CORNERS[corner]["vdd"]
    values = [prev] * (SETTLE + 1) + [cur]
    k = len(values) - 1
    t0 = fn.clk_rise(k)                      # CLK 50 % rising of the current evaluation
    tstop = t0 + fn.PERIOD                   # energy window: this evaluation + the next precharge
    save = [f"v({o.lower()})" for o in outs] + [f"v(x1.{n.lower()})" for n in inner] + ["i(vdd)"]
    spice.run(fn.deck(cell, netlist_path, corner, values, save, tstop), run_dir, "memory")
    w = fn.read_wave(Path(run_dir) / "wave.txt")
    t = w["time"]
    row = dict(prev=fn.fmt(prev), cur=fn.fmt(cur))
    for n in inner:
        row[f"V{n}"] = float(np.interp(t0, t, w[f"v(x1.{n.lower()})"]))
    # The supply source's current is negative while it delivers: E = -VDD * integral(i).
    m = t >= t0
    row["E_fJ"] = float(-vdd * np.trapezoid(w["i(vdd)"][m], t[m]) * 1e15)
    # Delay: first output to rise through VDD/2 in this evaluation.
    row["delay_ps"], row["out"] = math.nan, None
    end = fn.clk_rise(k) + fn.HALF
    for o in outs:
        v = w[f"v({o.lower()})"]
        i = np.nonzero((t > t0) & (t < end) & (v >= vdd / 2))[0]
        if len(i) and v[i[0] - 1] < vdd / 2:
            j = i[0]
            tc = t[j - 1] + (vdd / 2 - v[j - 1]) * (t[j] - t[j - 1]) / (v[j] - v[j - 1])
            d = (tc - t0) * 1e12
            if not d >= row["delay_ps"]:     # smaller, or the first one found
                row["delay_ps"], row["out"] = float(d), o
    return row


def measure(cell, netlist_path, corner, run_dir, workers=None):
    """Per-pair rows and summary figures (NED, NSD, memory effect) of one cell at one corner."""
    vals = fn.input_values(cell)
    run_dir = Path(run_dir)
    jobs = [(cell, str(netlist_path), corner, p, c, str(run_dir / f"{fn.fmt(p)}_{fn.fmt(c)}"))
            for p in vals for c in vals]
    with ProcessPoolExecutor(max_workers=min(workers or os.cpu_count(), len(jobs))) as ex:
        rows = list(ex.map(_pair, jobs))
    e = np.array([r["E_fJ"] for r in rows])
    mem = {}
    for n in CELLS[cell].get("inner", ()):
        spread = {}
        for c in vals:
            v = [r[f"V{n}"] for r in rows if r["cur"] == fn.fmt(c)]
            spread[fn.fmt(c)] = max(v) - min(v)
        mem[n] = spread
    worst = max((s for d in mem.values() for s in d.values()), default=math.nan)
    return dict(cell=cell, corner=corner, netlist=str(netlist_path), lag_ps=fn.LAG * 1e12,
                rows=rows, ned=float((e.max() - e.min()) / e.max()),
                nsd=float(e.std() / e.mean()), memory_spread_V=mem,
                memory_effect_mV=worst * 1e3,
                delay_ps=(min(r["delay_ps"] for r in rows), max(r["delay_ps"] for r in rows)))


# ---- report ----------------------------------------------------------------------

def _plot(res, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    inner = CELLS[res["cell"]].get("inner", ())
    curs = sorted({r["cur"] for r in res["rows"]})
    prevs = sorted({r["prev"] for r in res["rows"]})
    fig, axs = plt.subplots(1, len(inner) + 1, figsize=(4 * (len(inner) + 1), 3.2))
    for ax, key in zip(axs, [f"V{n}" for n in inner] + ["E_fJ"]):
        for j, p in enumerate(prevs):
            y = [next(r[key] for r in res["rows"] if r["prev"] == p and r["cur"] == c) for c in curs]
            bw = 0.8 / len(prevs)
            ax.bar(np.arange(len(curs)) + bw * (j - (len(prevs) - 1) / 2), y, bw, label=f"prev {p}")
        ax.set_xticks(range(len(curs)), curs)
        ax.set_xlabel("current input")
        ax.set_title(key)
    axs[0].legend(fontsize=6, loc="best")
    fig.suptitle(f"{res['cell']} {res['corner']}")
    fig.tight_layout()
    fig.savefig(png, dpi=100)
    plt.close(fig)


def write_report(res, path=REPORT):
    """Store this result under build/memory/, plot it, and rewrite the markdown from all stored results."""
    out = paths.build("memory")
    (out / f"{res['cell']}_{res['corner']}.json").write_text(json.dumps(res, indent=1))
    _plot(res, out / f"{res['cell']}_{res['corner']}.png")
    lines = ["# Memory effect and energy per input pair", "",
             f"Drive: input rails rise/fall {fn.LAG * 1e12:.0f} ps after CLK rises/falls; "
             f"{fn.HALF * 1e9:g} ns precharge + {fn.HALF * 1e9:g} ns evaluation; "
             f"{fn.CLOAD * 1e15:g} fF on each output; {SETTLE} settling cycles of the previous value.",
             "Vn: inner node at CLK 50 % rising of the current evaluation. "
             "E: supply energy from that edge over one period (current evaluation + following precharge). "
             "Delay: CLK 50 % to the rising output 50 % (includes the input lag).",
             "Memory effect: for each current input, max-min of Vn over the previous inputs; largest shown.", ""]
    for cell, corner in [(c, k) for c in CELLS for k in spice.CORNERS]:
        f = out / f"{cell}_{corner}.json"
        if not f.is_file():
            continue
        r = json.loads(f.read_text())
        inner = CELLS[r["cell"]].get("inner", ())
        lines += [f"## {r['cell']} {r['corner']} ({spice.CORNERS[r['corner']]['name']})", "",
                  f"Netlist: `{os.path.relpath(r['netlist'], paths.ROOT)}`", "",
                  "| prev | cur | " + " | ".join(f"V{n} (V)" for n in inner) + " | E (fJ) | delay (ps) | out |",
                  "|---|---|" + "---|" * len(inner) + "---|---|---|"]
        for row in r["rows"]:
            lines.append(f"| {row['prev']} | {row['cur']} | "
                         + " | ".join(f"{row[f'V{n}']:.3f}" for n in inner)
                         + f" | {row['E_fJ']:.2f} | {row['delay_ps']:.1f} | {row['out']} |")
        per = ", ".join(f"{n} {max(s.values()) * 1e3:.0f} mV" for n, s in r["memory_spread_V"].items())
        lines += ["", f"NED {r['ned']:.4f}, NSD {r['nsd']:.4f}, "
                  f"memory effect {r['memory_effect_mV']:.0f} mV ({per})", ""]
    Path(path).write_text("\n".join(lines))
    return path
