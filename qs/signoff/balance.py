"""Capacitance balance of complementary nodes, from Magic's extraction (cthresh 0).

For every pair of the cell list (`pairs`, e.g. Z/ZN, D/DN, Y/Y_N, n1/n2) the
total capacitance of each node must lie within 2 % of its partner's, or
0.05 fF, whichever is larger:

    ok = |Ca - Cb| <= max(REL * max(Ca, Cb), ABS_FF)      mismatch = |Ca - Cb| / max(Ca, Cb)

Total capacitance of a node = wiring + device terminals, all in fF:

wiring
    every C element of the extracted subcircuit with one end on the node,
    summed: capacitance to ground/substrate and coupling to any other net
    (the partner included) each counted fully, as if every other net were
    held still.  A C element with both ends on the node holds no charge and
    is left out.

device terminals
    for every extracted MOS terminal on the node (drain, gate, source; the
    bulk terminals sit on the rails), the charge that terminal draws from its
    own source when it swings 0 -> VDD, divided by VDD:  C = Q / VDD.  Taken
    from the kit's models (sg13_lv_nmos / sg13_lv_pmos subcircuits, PSP
    through OSDI) by ngspice, with the geometry exactly as Magic wrote it
    (w, l, as, ad, ps, pd and any other instance parameter).
    Bias convention: every other terminal of the device rests at the device's
    source rail -- VSS (0 V) for an NMOS, VDD for a PMOS -- and the bulk at
    its rail (the same).  So a swinging drain or source sees a device that is
    off (gate at its off level): junction plus gate-overlap charge.  A
    swinging gate takes the device through threshold (NMOS off -> on, PMOS
    on -> off, drain = source, so no DC current): the charge of a switching
    gate, channel charge included -- the figure to compare with Cox*W*L.
    The swing is a 1 ns ramp (quasi-static for these models) after 0.1 ns
    at 0 V, then 0.2 ns held; Q is the time integral of the source current.
    A device with two terminals on the same node contributes both terminals
    as measured one at a time.
    Typical corner only (mos_tt, 1.2 V, 25 C): the balance is a matter of
    geometry, and both nodes of a pair scale alike across corners.

One ngspice run per cell: each distinct (model, geometry, terminal) on a node
of interest is instantiated once with its own source; a 1 fF reference
capacitor on the same ramp checks the integration (must read 1 fF).

    python3 -m qs.signoff.balance      # every cell with build/pex/<cell>.spice -> reports/balance.md
"""
import json
import os
import re
import sys
import time
from pathlib import Path

from qs import paths
from qs.cells import CELLS, NAMES
from qs.signoff import spice

REL = 0.02          # relative limit on |Ca - Cb| / max(Ca, Cb)
ABS_FF = 0.05       # absolute floor (fF) for small nodes
CORNER = "typ"
REPORT = paths.REPORTS / "balance.md"

# MOS models the bench can measure: model -> "n" or "p"
MOS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p", "sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
TERMINALS = ("d", "g", "s")

# ramp of the swinging terminal (s)
T_START, T_RAMP, T_HOLD = 0.1e-9, 1.0e-9, 0.2e-9
T_STEP = 1e-12
REF_FF = 1.0        # reference capacitor on the same ramp

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def number(text):
    """A SPICE number: 0.05585f, 1e-15, 0.5u, 1.2meg, 3fF (unit letters after the scale ignored)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    v, s = float(m.group(1)), m.group(2).lower()
    if s.startswith("meg"):
        return v * 1e6
    return v * _SUFFIX.get(s[:1], 1.0) if s else v


def compare(ca, cb, rel=REL, abs_ff=ABS_FF):
    """(mismatch, ok) of two totals in fF: mismatch = |Ca-Cb| / max(Ca, Cb),
    ok = |Ca-Cb| <= max(rel * max(Ca, Cb), abs_ff)."""
    big = max(ca, cb)
    diff = abs(ca - cb)
    mismatch = diff / big if big > 0 else 0.0
    return mismatch, diff <= max(rel * big, abs_ff)


# ---- netlist -----------------------------------------------------------------------

def read_netlist(path, cell=None):
    """Ports, capacitors and MOS devices of one subcircuit of an extracted netlist.

    Returns dict(ports=[...], caps=[(name, a, b, fF)], devices=[dict(name, model,
    d, g, s, b, params={name: text})], other=[lines that are neither]).
    `cell` None: the first .subckt of the file.
    """
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    lines, inside, found = [], False, False
    for ln in text.splitlines():
        f = ln.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0].lower() == ".subckt" and not found and (cell is None or f[1] == cell):
            inside, found = True, True
            ports = [p for p in f[2:] if "=" not in p]
            continue
        if f[0].lower() == ".ends" and inside:
            inside = False
            continue
        if inside:
            lines.append(f)
    if not found:
        if cell is not None:
            raise ValueError(f"no .subckt {cell} in {path}")
        raise ValueError(f"no .subckt in {path}")
    net = dict(ports=ports, caps=[], devices=[], other=[])
    for f in lines:
        kind = f[0][0].upper()
        if kind == "C":
            net["caps"].append((f[0], f[1], f[2], number(f[3]) * 1e15))
            continue
        pos = [t for t in f[1:] if "=" not in t]
        params = dict(t.split("=", 1) for t in f[1:] if "=" in t)
        if kind in "XM" and len(pos) == 5 and pos[4] in MOS:
            d, g, s, b, model = pos
            net["devices"].append(dict(name=f[0], model=model, d=d, g=g, s=s, b=b, params=params))
        else:
            net["other"].append(" ".join(f))
    return net


def nodes_of(net):
    """Every net name that appears in the subcircuit."""
    out = set(net["ports"])
    for _, a, b, _ in net["caps"]:
        out |= {a, b}
    for dv in net["devices"]:
        out |= {dv[t] for t in "dgsb"}
    for ln in net["other"]:
        out |= set(t for t in ln.split()[1:] if "=" not in t)
    return out


def wiring(net, node):
    """Sum (fF) of every C element with one end on `node` (coupling counted fully)."""
    return sum(c for _, a, b, c in net["caps"] if (a == node) != (b == node))


def key(dev, term):
    """The measurement a device terminal needs: (model, terminal, sorted geometry as numbers)."""
    # 6 significant digits: 0.225p and 225f are one geometry
    geo = tuple(sorted((k.lower(), float(f"{number(v):.6g}")) for k, v in dev["params"].items()))
    return (dev["model"], term, geo)


def terminals(net, node):
    """[(device name, terminal, key)] of the MOS d/g/s terminals on `node`.
    Any element the bench cannot measure on the node is an error, not a zero."""
    out = [(dv["name"], t, key(dv, t)) for dv in net["devices"] for t in TERMINALS if dv[t] == node]
    for ln in net["other"]:
        f = ln.split()
        if node in f[1:]:
            raise ValueError(f"node {node}: element the balance bench cannot measure: {ln}")
    return out


# ---- terminal capacitance bench -------------------------------------------------------

def terminal_deck(keys, corner=CORNER):
    """One ngspice deck measuring every key; returns (deck, {key: meas name})."""
    vdd = spice.CORNERS[corner]["vdd"]
    t1, t2 = T_START, T_START + T_RAMP
    tstop = t2 + T_HOLD
    ramp = f"PWL(0 0 {t1:.4g} 0 {t2:.4g} {vdd} {tstop:.4g} {vdd})"
    lines = [spice.header(corner).rstrip(),
             "* terminal capacitance: each terminal swings 0 -> VDD alone, the others at",
             "* the device's source rail (NMOS 0, PMOS vdd), bulk at its rail",
             "Vvdd vdd 0 {vdd}",
             f"Vref nref 0 {ramp}",
             f"Cref nref 0 {REF_FF}f",
             f".meas tran qref integ i(Vref) from=0 to={tstop:.4g}"]
    names = {}
    for i, k in enumerate(sorted(set(keys))):
        model, term, geo = k
        rail = "0" if MOS[model] == "n" else "vdd"
        nodes = {t: rail for t in "dgsb"}
        nodes[term] = f"t{i}"
        par = " ".join(f"{p}={v:.6g}" for p, v in geo)
        names[k] = f"q{i}"
        lines += [f"* {model} {term} {par}",
                  f"V{i} t{i} 0 {ramp}",
                  f"X{i} {nodes['d']} {nodes['g']} {nodes['s']} {nodes['b']} {model} {par}",
                  f".meas tran q{i} integ i(V{i}) from=0 to={tstop:.4g}"]
    lines += [f".tran {T_STEP:.3g} {tstop:.4g}", ".end", ""]
    return "\n".join(lines), names


def terminal_caps(keys, run_dir, corner=CORNER):
    """{key: C in fF} for every key, from one ngspice run in run_dir."""
    vdd = spice.CORNERS[corner]["vdd"]
    deck, names = terminal_deck(keys, corner)
    _, m = spice.run(deck, run_dir, "terminals")
    # the source delivers charge into the circuit: its current is negative
    ref = -m["qref"] / vdd * 1e15
    if not abs(ref - REF_FF) <= 1e-3 * REF_FF:
        raise RuntimeError(f"reference capacitor reads {ref:.5f} fF, not {REF_FF} fF ({run_dir})")
    return {k: -m[n] / vdd * 1e15 for k, n in names.items()}


# ---- per cell -----------------------------------------------------------------------

def measure(cell, netlist=None, run_dir=None, pairs=None, corner=CORNER):
    """Wiring, terminal and total capacitance of every node in `pairs` (default: the
    cell list's) and the pair verdicts. Nodes absent from the netlist are listed in
    `missing` and left out of the pairs."""
    t0 = time.time()
    netlist = Path(netlist or spice.pex_netlist(cell))
    pairs = [tuple(p) for p in (pairs if pairs is not None else CELLS[cell]["pairs"])]
    net = read_netlist(netlist, cell)
    have = nodes_of(net)
    want = list(dict.fromkeys(n for p in pairs for n in p))
    missing = [n for n in want if n not in have]
    terms = {n: terminals(net, n) for n in want if n in have}
    keys = {k for ts in terms.values() for _, _, k in ts}
    caps = terminal_caps(keys, run_dir or paths.build("balance", "runs", cell), corner) if keys else {}
    nodes = {}
    for n, ts in terms.items():
        w = wiring(net, n)
        t = sum(caps[k] for _, _, k in ts)
        nodes[n] = dict(wiring=w, terminals=t, total=w + t,
                        devices=[f"{d}.{term}" for d, term, _ in ts])
    rows = []
    for a, b in pairs:
        if a in nodes and b in nodes:
            mis, ok = compare(nodes[a]["total"], nodes[b]["total"])
            rows.append(dict(a=a, b=b, ca=nodes[a]["total"], cb=nodes[b]["total"],
                             mismatch=mis, ok=ok))
    bench = [dict(model=k[0], terminal=k[1], geometry=dict(k[2]), fF=v) for k, v in sorted(caps.items())]
    return dict(cell=cell, netlist=str(netlist), corner=corner, nodes=nodes, pairs=rows,
                pair_names=pairs, missing=missing, bench=bench, runtime_s=time.time() - t0)


# ---- report -------------------------------------------------------------------------

def store(res):
    out = paths.build("balance")
    (out / f"{res['cell']}.json").write_text(json.dumps(res, indent=1))


def write_report(path=REPORT):
    """Rewrite the markdown from every stored result (build/balance/<cell>.json)."""
    lines = ["# Capacitance balance of complementary nodes", "",
             "From Magic's extraction (cthresh 0). Wiring: every extracted C on the node "
             "(coupling counted fully). Terminals: charge each MOS terminal on the node draws "
             "swinging 0 -> VDD, the device's other terminals at its source rail, bulk at its rail "
             f"(kit models, ngspice, {CORNER} corner); C = Q / VDD. "
             f"Verdict: |Ca - Cb| <= max({REL * 100:g} % of the larger, {ABS_FF:g} fF). "
             "Convention in full: qs/signoff/balance.py.", ""]
    for cell in NAMES:
        f = paths.BUILD / "balance" / f"{cell}.json"
        if not f.is_file():
            continue
        r = json.loads(f.read_text())
        lines += [f"## {cell}", "", f"Netlist: `{os.path.relpath(r['netlist'], paths.ROOT)}`", "",
                  "| node | wiring (fF) | terminals (fF) | total (fF) | partner | mismatch (%) | verdict |",
                  "|---|---|---|---|---|---|---|"]
        verdicts = {(p["a"], p["b"]): p for p in r["pairs"]}
        for a, b in r["pair_names"]:
            p = verdicts.get((a, b))
            for n, o in ((a, b), (b, a)):
                d = r["nodes"].get(n)
                if d is None:
                    lines.append(f"| {n} | - | - | - | {o} | - | MISSING: no net of this name |")
                    continue
                mis, verdict = (f"{p['mismatch'] * 100:.2f}", "ok" if p["ok"] else "FAIL") if p \
                    else ("-", "partner missing")
                lines.append(f"| {n} | {d['wiring']:.3f} | {d['terminals']:.3f} | {d['total']:.3f} "
                             f"| {o} | {mis} | {verdict} |")
        lines += ["", f"One ngspice run, {len(r['bench'])} terminal measurements, "
                  f"{r['runtime_s']:.1f} s.", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))
    return path


def main(argv):
    if not paths.has_kit():
        print("nokit: the terminal bench needs the kit and ngspice")
        return 0
    cells = [c for c in (argv or NAMES) if spice.pex_netlist(c).is_file()]
    bad = 0
    for cell in cells:
        res = measure(cell)
        store(res)
        for p in res["pairs"]:
            print(f"{cell} {p['a']}/{p['b']}: {p['ca']:.3f} / {p['cb']:.3f} fF, "
                  f"mismatch {p['mismatch'] * 100:.2f} % {'ok' if p['ok'] else 'FAIL'}")
            bad += not p["ok"]
        for n in res["missing"]:
            print(f"{cell} {n}: MISSING (no net of this name)")
            bad += 1
        print(f"{cell}: {res['runtime_s']:.1f} s")
    if cells:
        print(write_report())
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
