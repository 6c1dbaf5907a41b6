"""Independent re-measurement of every figure the flip-flop energy bench reports.

reports/flop_energy.md (summary and per-pattern tables) and the README's
flip-flop table state, per cell (ours and the kit's), corner and frequency:
energy per cycle from VDD (mean, min, max), NED, NSD, the CLK pin's energy,
VDD + CLK pin (mean, and the random pattern's), the mean energy of each
pattern, clk->Q rise and fall, the spread of ours' master nodes and the area.
This bench measures them again under the same conditions by another method
and compares them with what qs.signoff.flop_energy stored
(build/flop_energy/results/) and with what the documents print.

Shared with qs.signoff.flop_energy: the conditions only (the patterns' cycle
states and which cycles are measured, LAG, EDGE, CLOAD, SAMPLE, corners,
frequencies, the drive description of each cell: which pins carry which bit,
which are tied), the netlists, and flop_energy.load for the stored results.
Deck, sources, measurements and statistics are this module's own.

Method (what differs from the energy bench)
-------------------------------------------
- The same cycle states in the same order (flop_energy.sequence: ours' slave
  nodes keep a history over many cycles, so both benches must play the same
  one), from a DC start of its own: ours' master held as a stored 0 by `.ic`
  on M and MN (the energy bench: `.nodeset`).
- Sources: PULSE only. CLK one periodic PULSE; each dual rail a series stack
  of PULSE trains (one per run of cycles in which it rises, ngspice's pulse
  count); the kit's single-rail pins one PULSE per run of high cycles (a
  falling one where the pin starts high), stacked in series. No PWL, no
  waveform leaves ngspice.
- Measurements by ngspice in the run:
    energy from VDD   the vector integ(-v(vdd) * i(VSUP)) (cumulative
                      trapezoids), FIND at both ends of the window
    energy CLK pin    the same of -v(clk) * i(VCK)
    inner node n      FIND v(n) WHEN v(clk) = VDD/2 RISE=k+1 (k: the cycle)
    captured value    ours: MAX of Q and Q_N over the next high phase and both
                      at its CLK edge (precharged); the kit's: Q and Q_N FIND
                      AT the next CLK fall - SAMPLE and Q AT the next CLK rise
    clk->Q            TRIG v(clk) VAL=VDD/2 RISE=k+2, TARG the output that
                      changed (ours: the one that rose; the kit's: Q, rising
                      or falling as its levels say) VAL=VDD/2 with TD = the edge
  t0 of every measured cycle must equal a `WHEN` measure of the CLK edge
  (the PULSE timing checked against the condition). Not `meas ... INTEG`:
  on these runs it was off by up to 0.1 fJ per window, and by 2 fJ in some
  windows (ngspice 45, checked against the same vector integrated by numpy),
  where integ() and FIND agree with numpy within 0.004 fJ.
- Statistics by Python's `statistics` module (population sigma).
- Area: ours from the prBoundary of build/gds/<cell>.gds (qs.report.area),
  the kit's from the kit GDS's boundary layer (189/4); the energy bench reads
  the SPEC's site count and the kit LEF's SIZE.
- Solver: the energy bench's (trapezoidal rule, reltol 3e-4, chgtol 1e-18,
  100 ps step limit): Gear was tried and left an offset of -0.05 fJ per cycle
  against reltol 1e-6 at the same cost. Against reltol 1e-6 this bench is
  within 0.013 fJ per cycle and 0.02 fJ on the CLK pin (qs_saffsc_1 CDL, typ,
  100 MHz).

Agreement ("within 2 %"): the gate bench's rules (qs.signoff.refigure.tol_of)
with its floors: 2 % of the energy bench's figure, at least E_FLOOR_FJ =
0.03 fJ for energies and 2 mV for the inner-node spread; the energy shape
(E max - E mean, E mean - E min) within 2 % of the min..max range, at least
0.03 fJ, so min given for max fails wherever the range exceeds the floor;
NED within 2 % or 2 x 0.03 fJ / E max, NSD within 2 % or 0.03 fJ / E mean;
delays and area within 2 %. Why the floors hold here: each bench is within
0.016 fJ of reltol 1e-6 per cycle (above), so two benches within 0.03 fJ;
measured on the CDL flip-flops and the extracted kit cells, every corner and
frequency, the worst figure used at most half its tolerance.
reports/flop_refigure.md prints the margins. Printed figures get half a unit
of their last printed digit on top.

    python3 -m qs.signoff.flop_refigure [cell ...] [--corners ..] [--mhz ..]
"""
import argparse
import json
import math
import statistics
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from qs import paths, report
from qs.signoff import flop_energy as fe
from qs.signoff import refigure as rf
from qs.signoff import spice

SOLVER = ".options reltol=3e-4 chgtol=1e-18"
STEP_MAX = 100e-12
TSTEP = 2e-12
BENCH = "flop_refigure/1"
REPORT = paths.REPORTS / "flop_refigure.md"
STORED = " vs build/flop_energy"
KIT_BOUNDARY = (189, 4)          # the kit GDS's cell boundary layer

# compared figure -> (kind of tolerance, as the documents call it)
FIGURES = {
    "E_mean_fJ": ("energy", "E from VDD, mean (fJ)"),
    "E_min_fJ": ("energy", "E from VDD, min (fJ)"),
    "E_max_fJ": ("energy", "E from VDD, max (fJ)"),
    "E_max_above_mean_fJ": ("shape", "E max - E mean (fJ)"),
    "E_min_below_mean_fJ": ("shape", "E mean - E min (fJ)"),
    "Eclk_mean_fJ": ("energy", "E CLK pin, mean (fJ)"),
    "E_total_fJ": ("energy", "E VDD + CLK (fJ)"),
    "E_random_total_fJ": ("energy", "E random data, VDD + CLK (fJ)"),
    "ned": ("ned", "NED"),
    "nsd": ("nsd", "NSD"),
    "delay_rise_ps": ("delay", "clk->Q rise (ps)"),
    "delay_fall_ps": ("delay", "clk->Q fall (ps)"),
    "inner_spread_max_mV": ("mv", "inner spread (mV)"),
    "area_um2": ("delay", "area (um2)"),          # 2 %, no floor
    **{f"E_{p}_fJ": ("energy", f"E {p} (fJ)") for p in fe.PATTERNS},
}
DERIVED = ("E_max_above_mean_fJ", "E_min_below_mean_fJ")


# ---- the deck --------------------------------------------------------------------------------

def clk_rise(k, half):
    """CLK 50 % rising of cycle k (cycle 0 starts with its low phase at t = 0)."""
    return (2 * k + 1) * half


def runs_high(bits):
    """[(first, count)] of the runs of cycles whose bit is 1."""
    return rf.runs_of([k for k, b in enumerate(bits) if b])


def rail_pulses(vdd, bits, half):
    """A dual rail: high in each cycle of `bits` from CLK rise + LAG to CLK fall + LAG."""
    out = []
    for first, count in runs_high(bits):
        td = clk_rise(first, half) + fe.LAG - fe.EDGE / 2
        out.append(f"PULSE(0 {vdd:g} {td:.6e} {fe.EDGE:.6e} {fe.EDGE:.6e} {half - fe.EDGE:.6e} "
                   f"{2 * half:.6e} {count})")
    return out


def level_pulses(vdd, bits, half):
    """A single-rail pin: from CLK rise + LAG of a cycle at that cycle's bit (the first
    cycle's bit from t = 0); one pulse per run of 1s, falling where the run starts at 0."""
    out = []
    n, far = len(bits), 1.0
    for first, count in runs_high(bits):
        on = clk_rise(first, half) + fe.LAG - fe.EDGE / 2
        off = clk_rise(first + count, half) + fe.LAG - fe.EDGE / 2
        if first == 0 and first + count == n:
            out.append(f"DC {vdd:g}")
        elif first == 0:
            out.append(f"PULSE({vdd:g} 0 {off:.6e} {fe.EDGE:.6e} {fe.EDGE:.6e} {far:g} {2 * far:g} 1)")
        else:
            width = far if first + count == n else off - on - fe.EDGE
            out.append(f"PULSE(0 {vdd:g} {on:.6e} {fe.EDGE:.6e} {fe.EDGE:.6e} {width:.6e} {2 * far:g} 1)")
    return out


def stack(name, node, waves):
    """Series-stacked sources from `node` to ground, one per wave (DC 0 without any)."""
    if not waves:
        return [f"{name} {node} 0 DC 0"]
    taps = [node] + [f"{node}_s{j}" for j in range(1, len(waves))] + ["0"]
    return [f"{name}_{j} {taps[j]} {taps[j + 1]} {w}" for j, w in enumerate(waves)]


def deck(cell, net, corner, mhz, seq, measured):
    """One run: DC start, every cycle of `seq`, meas on the `measured` cycles."""
    d = fe.drive(cell)
    vdd = spice.CORNERS[corner]["vdd"]
    half = fe.half_period(mhz)
    mid = f"{vdd / 2:g}"
    clk = d["clock"].lower()
    conn = {p: p.lower() for p in spice.subckt_ports(net, cell)}
    conn.update(VDD="vdd", VSS="0")
    lines = [f"* flop_refigure {cell} {corner} {mhz} MHz: " + " ".join(map(fe.fmt, seq)),
             spice.header(corner).rstrip(), f".include {Path(net).resolve()}",
             spice.instance("XDUT", cell, net, conn), f"VSUP vdd 0 DC {vdd:g}",
             f"VCK {clk} 0 PULSE(0 {vdd:g} {half - fe.EDGE / 2:.6e} {fe.EDGE:.6e} {fe.EDGE:.6e} "
             f"{half - fe.EDGE:.6e} {2 * half:.6e})"]
    for i, pins in enumerate(d["data"]):
        bits = [s[i] for s in seq]
        if fe.is_kit(cell):
            lines += stack(f"VL{pins}", pins.lower(), level_pulses(vdd, bits, half))
            continue
        for rail, level in zip(pins, (1, 0)):
            lines += stack(f"VR{rail}", rail.lower(), rail_pulses(vdd, [b == level for b in bits], half))
    for pin, level in d["ties"].items():
        lines.append(f"VT{pin} {pin.lower()} 0 DC {level * vdd:g}")
    for o in d["outputs"]:
        lines.append(f"CL{o} {o.lower()} 0 {fe.CLOAD:.6e}")
    inner = inner_nodes(cell, net)
    if "M" in inner and "MN" in inner:
        lines.append(f".ic v(xdut.m)=0 v(xdut.mn)={vdd:g}")
    lines.append(SOLVER)
    last = len(seq) - 1
    lines += [".control", "set num_threads=1",
              f"tran {TSTEP:.3e} {clk_rise(last, half) + half:.6e} 0 {STEP_MAX:.3e}",
              "let fr_esup = integ(-v(vdd) * vsup#branch)", f"let fr_eclk = integ(-v({clk}) * vck#branch)"]
    q, qn = (o.lower() for o in d["outputs"])
    for k in measured:
        t0, t1 = clk_rise(k, half), clk_rise(k + 1, half)
        ta = t0 - fe.WINDOW_LEAD
        lines.append(f"meas tran fr_t0_{k} WHEN v({clk})={mid} RISE={k + 1}")
        lines += [f"meas tran fr_{e}{end}_{k} FIND fr_{e} AT={t:.6e}"
                  for e in ("esup", "eclk") for end, t in (("a", ta), ("b", ta + 2 * half))]
        lines += [f"meas tran fr_v{n.lower()}_{k} FIND v(xdut.{n.lower()}) WHEN v({clk})={mid} RISE={k + 1}"
                  for n in inner]
        trig = f"TRIG v({clk}) VAL={mid} RISE={k + 2}"
        for o in (q, qn):
            lines += [f"meas tran fr_at{o}_{k} FIND v({o}) AT={t1:.6e}",
                      f"meas tran fr_end{o}_{k} FIND v({o}) AT={t1 + half - fe.SAMPLE:.6e}",
                      f"meas tran fr_pk{o}_{k} MAX v({o}) FROM={t1:.6e} TO={t1 + half:.6e}"]
        # the edges a delay may be asked of: ours Q or Q_N rising, the kit's Q either way
        edges = ((q, "RISE"), (q, "FALL")) if fe.is_kit(cell) else ((q, "RISE"), (qn, "RISE"))
        lines += [f"meas tran fr_{sense[0].lower()}{o}_{k} {trig} TARG v({o}) VAL={mid} {sense}=1 TD={t1:.6e}"
                  for o, sense in edges]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def inner_nodes(cell, net):
    """Ours' master nodes the netlist has (none for the kit's)."""
    have = rf.subckt_nets(net, cell)
    return [n for n in fe.drive(cell)["inner"] if n.lower() in have]


# ---- one run -----------------------------------------------------------------------------------------

def measure_run(job):
    """Rows of the measured cycles of one cell, corner and frequency (every pattern, or
    the job's last element's): energies, inner nodes, captured value, clk->Q."""
    cell, net, corner, mhz, run_dir, *patterns = job
    d = fe.drive(cell)
    vdd = spice.CORNERS[corner]["vdd"]
    half = fe.half_period(mhz)
    seq, plan = fe.sequence(cell, *patterns)
    start = time.monotonic()
    _, m = spice.run(deck(cell, net, corner, mhz, seq, [k for _, k in plan]), run_dir, "flop_refigure")
    errors, rows = [], []
    q, qn = (o.lower() for o in d["outputs"])
    for pattern, k in plan:
        where = f"{cell} {corner} {mhz} MHz {pattern} cycle {k}"

        def get(name):
            if name not in m:
                errors.append(f"{where}: measure {name} failed ({run_dir}/flop_refigure.out)")
                return math.nan
            return m[name]

        t1 = clk_rise(k + 1, half)
        if abs(get(f"fr_t0_{k}") - clk_rise(k, half)) > 1e-12:
            errors.append(f"{where}: CLK edge at {m.get(f'fr_t0_{k}')} s, not {clk_rise(k, half)} s")
        row = dict(pattern=pattern, prev=fe.fmt(seq[k - 1]), cur=fe.fmt(seq[k]),
                   E_fJ=(get(f"fr_esupb_{k}") - get(f"fr_esupa_{k}")) * 1e15,
                   Eclk_fJ=(get(f"fr_eclkb_{k}") - get(f"fr_eclka_{k}")) * 1e15)
        for n in inner_nodes(cell, net):
            row[f"V{n}"] = get(f"fr_v{n.lower()}_{k}")
        high = {o: get(f"fr_end{o}_{k}") > vdd / 2 for o in (q, qn)}
        if fe.is_kit(cell):
            shown = int(high[q]) if high[q] != high[qn] else None
            before = get(f"fr_at{q}_{k}") > vdd / 2
            edge = None if shown is None or bool(shown) == before else ("rise" if shown else "fall")
            delay = get(f"fr_{'r' if edge == 'rise' else 'f'}{q}_{k}") if edge else math.nan
        else:
            rose = [o for o in (q, qn) if get(f"fr_pk{o}_{k}") > vdd / 2]
            precharged = all(get(f"fr_at{o}_{k}") < vdd / 2 for o in (q, qn))
            shown = int(rose == [q]) if len(rose) == 1 and precharged else None
            edge = None if shown is None else ("rise" if shown else "fall")
            delay = get(f"fr_r{rose[0]}_{k}") if edge else math.nan
        if shown != seq[k][0]:
            errors.append(f"{where}: shows {shown} after capturing {seq[k][0]}")
        if edge and not 0 < delay < half:
            errors.append(f"{where}: clk->Q {edge} {delay} s outside the high phase")
        row.update(captured=shown, right=shown == seq[k][0], edge=edge, delay_ps=delay * 1e12 if edge else None)
        rows.append(row)
    return dict(rows=rows, errors=errors, run_s=time.monotonic() - start)


# ---- figures (own statistics) ---------------------------------------------------------------------

def layout_area(cell):
    """(width, height) um of a boundary drawn in GDS: ours in build/gds/<cell>.gds (qs.report
    reads its prBoundary), the kit's in the kit GDS."""
    if not fe.is_kit(cell):
        return report.area(cell)
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(paths.STDCELL_GDS))
    box = db.Region(ly.cell(cell).begin_shapes_rec(ly.layer(*KIT_BOUNDARY))).bbox()
    return box.width() * ly.dbu, box.height() * ly.dbu


def summarise(cell, corner, mhz, net, run):
    rows = run["rows"]
    e = [r["E_fJ"] for r in rows]
    ec = [r["Eclk_fJ"] for r in rows]
    e_mean, e_min, e_max = statistics.fmean(e), min(e), max(e)
    res = dict(bench=BENCH, cell=cell, corner=corner, mhz=mhz, netlist=str(net), rows=rows,
               errors=list(run["errors"]), run_s=run["run_s"],
               E_mean_fJ=e_mean, E_min_fJ=e_min, E_max_fJ=e_max,
               ned=(e_max - e_min) / e_max, nsd=statistics.pstdev(e) / e_mean,
               Eclk_mean_fJ=statistics.fmean(ec), E_total_fJ=e_mean + statistics.fmean(ec))
    for p in fe.PATTERNS:
        mine = [r for r in rows if r["pattern"] == p]
        res[f"E_{p}_fJ"] = statistics.fmean(r["E_fJ"] for r in mine)
        if p == "random":
            res["E_random_total_fJ"] = res["E_random_fJ"] + statistics.fmean(r["Eclk_fJ"] for r in mine)
    wrong = not all(r["right"] for r in rows)
    for edge in ("rise", "fall"):             # a clk->Q only where every capture is right
        x = [r["delay_ps"] for r in rows if r["edge"] == edge]
        res[f"delay_{edge}_ps"] = max(x) if x and not wrong else math.nan
    spreads = []
    for n in inner_nodes(cell, net):
        by_held = {}
        for r in rows:
            by_held.setdefault(r["prev"][0], []).append(r[f"V{n}"])
        spreads += [(max(v) - min(v)) * 1e3 for v in by_held.values()]
    res["inner_spread_max_mV"] = max(spreads) if spreads else None
    try:
        w, h = layout_area(cell)
    except (OSError, RuntimeError, AttributeError) as e:       # no GDS of the cell (make gds)
        res["errors"].append(f"{cell}: no area from the drawn layout ({e})")
        w = h = math.nan
    res.update(width_um=w, height_um=h, area_um2=w * h)
    return res


def workers(n_jobs):
    return spice.workers(jobs=n_jobs)


def job(cell, corner, mhz, source="pex"):
    return (cell, str(fe.netlist(cell, source, extract=False)), corner, mhz,
            str(paths.build("flop_refigure", "runs", fe.source_of(cell, source), cell, f"{corner}_{mhz}")))


def measure(cell, corner, mhz, source="pex"):
    """This bench's result of one cell, corner and frequency (stored under build/flop_refigure)."""
    j = job(cell, corner, mhz, source)
    res = summarise(cell, corner, mhz, j[1], measure_run(j))
    res.update(source=fe.source_of(cell, source))
    save(res)
    return res


def measure_many(todo, source="pex", max_procs=None):
    """Results of [(cell, corner, MHz)], one run each, all in one pool."""
    jobs = [job(c, k, f, source) for c, k, f in todo]
    with ProcessPoolExecutor(max_workers=max_procs or workers(len(jobs))) as ex:
        runs = list(ex.map(measure_run, jobs))
    out = []
    for (c, k, f), j, run in zip(todo, jobs, runs):
        res = summarise(c, k, f, j[1], run)
        res.update(source=fe.source_of(c, source))
        save(res)
        out.append(res)
    return out


def save(res):
    out = paths.build("flop_refigure", "results", res["source"])
    p = out / f"{res['cell']}_{res['corner']}_{res['mhz']}.json"
    p.write_text(json.dumps(res, indent=1))
    return p


# ---- comparison ---------------------------------------------------------------------------------------

def figures(res):
    """The compared figures of a result of either bench (the energy bench's per-pattern
    means flattened), with the two shape figures derived."""
    f = {k: res[k] for k in FIGURES if k in res}
    for p, x in res.get("patterns", {}).items():
        f[f"E_{p}_fJ"] = x["E_fJ"]
    if None not in (res.get("E_max_fJ"), res.get("E_min_fJ"), res.get("E_mean_fJ")):
        f["E_max_above_mean_fJ"] = res["E_max_fJ"] - res["E_mean_fJ"]
        f["E_min_below_mean_fJ"] = res["E_mean_fJ"] - res["E_min_fJ"]
    return f


def tolerance(key, ref):
    """Allowed |ours - ref[key]| (the module docstring), ref: the reference's figures."""
    return rf.tol_of(FIGURES[key][0], ref[key], ref)


def compare(ours, ref, slack=None, keys=None):
    """[dict(figure, ours, ref, diff, tol, ok)] over the figures the reference states."""
    a, b = figures(ours), figures(ref)
    out = []
    for key in FIGURES:
        if key not in b or (keys and key not in keys):
            continue
        x, y = a.get(key), b[key]
        if rf._missing(x) or rf._missing(y):
            out.append(dict(figure=key, ours=x, ref=y, diff=None, tol=None,
                            ok=rf._missing(x) and rf._missing(y)))
            continue
        tol = tolerance(key, b) + (slack or {}).get(key, 0.0)
        out.append(dict(figure=key, ours=x, ref=y, diff=x - y, tol=tol, ok=abs(x - y) <= tol))
    return out


failures = rf.failures


# ---- the documents, as printed ----------------------------------------------------------------------

def _cells(line):
    return [x.strip() for x in line.strip().strip("|").split("|")]


def _with_shape(fig, slack):
    """Shape figures of a printed row and their slack (the printed ends' half units)."""
    fig["E_max_above_mean_fJ"] = fig["E_max_fJ"] - fig["E_mean_fJ"]
    fig["E_min_below_mean_fJ"] = fig["E_mean_fJ"] - fig["E_min_fJ"]
    slack["E_max_above_mean_fJ"] = slack["E_mean_fJ"] + slack["E_max_fJ"]
    slack["E_min_below_mean_fJ"] = slack["E_mean_fJ"] + slack["E_min_fJ"]


def _printed(fig, slack, key, text):
    fig[key], slack[key] = rf._num(text), rf._half(text)


def _energy(fig, slack, text):
    for key, (x, h) in zip(("E_mean_fJ", "E_min_fJ", "E_max_fJ"), rf._energy(text)):
        fig[key], slack[key] = x, h


def _delays(fig, slack, text):
    rise, fall = text.split(" / ")        # "n/a" holds a slash of its own
    _printed(fig, slack, "delay_rise_ps", rise)
    _printed(fig, slack, "delay_fall_ps", fall)


def report_tables(text):
    """{(cell, corner, MHz): (figures, slack)} from reports/flop_energy.md's summary and
    per-pattern tables."""
    out = {}
    summary = text.split("## Summary", 1)[1].split("\n## ", 1)[0]
    for ln in summary.splitlines():
        c = _cells(ln)
        if len(c) < 13 or c[0] in ("cell", "") or c[0].startswith("---"):
            continue
        fig, slack = {}, {}
        _energy(fig, slack, c[3])
        for key, i in (("Eclk_mean_fJ", 4), ("E_total_fJ", 5), ("E_random_total_fJ", 6), ("ned", 7),
                       ("nsd", 8), ("inner_spread_max_mV", 10), ("area_um2", 11)):
            _printed(fig, slack, key, c[i])
        _delays(fig, slack, c[9])
        _with_shape(fig, slack)
        out[c[0], c[1], int(c[2])] = (fig, slack)
    patterns = text.split("## Energy per pattern", 1)[1]
    for ln in patterns.splitlines():
        c = _cells(ln)
        if len(c) != 3 + len(fe.PATTERNS) or c[0] in ("cell", "") or c[0].startswith("---"):
            continue
        fig, slack = out.setdefault((c[0], c[1], int(c[2])), ({}, {}))
        for p, x in zip(fe.PATTERNS, c[3:]):
            _printed(fig, slack, f"E_{p}_fJ", x)
    return out


def readme_rows(text):
    """{cell: (figures, slack)} from the README's flip-flop table (typ, 100 MHz); a row that
    says `not measured` maps to None."""
    out = {}
    body = fe.readme_section(text) or ""
    for ln in body.splitlines()[2:]:
        c = _cells(ln)
        if len(c) < 9:
            out[c[0]] = None
            continue
        fig, slack = {}, {}
        _printed(fig, slack, "area_um2", c[2])
        _energy(fig, slack, c[3])
        for key, i in (("Eclk_mean_fJ", 4), ("E_random_total_fJ", 5), ("ned", 6), ("nsd", 7)):
            _printed(fig, slack, key, c[i])
        _delays(fig, slack, c[8])
        _with_shape(fig, slack)
        out[c[0]] = (fig, slack)
    return out


def documents():
    """(report tables, README rows) as printed now."""
    text = fe.REPORT.read_text() if fe.REPORT.is_file() else ""
    tables = report_tables(text) if "## Summary" in text else {}
    return tables, readme_rows((paths.ROOT / "README.md").read_text())


def check_all(results, source="pex"):
    """[(title, comparison rows)]: against the stored energy-bench results, the report and
    the README, wherever they state the figure."""
    checks = []
    tables, readme = documents()
    for r in results:
        c, k, f = r["cell"], r["corner"], r["mhz"]
        stored = fe.load(c, k, f, source)
        if stored is not None:
            checks.append((f"{c} {k} {f} MHz{STORED}", compare(r, stored)))
        if (c, k, f) in tables:
            fig, slack = tables[c, k, f]
            checks.append((f"{c} {k} {f} MHz vs reports/flop_energy.md", compare(r, fig, slack)))
        if (k, f) == ("typ", 100) and readme.get(c):
            fig, slack = readme[c]
            checks.append((f"{c} {k} {f} MHz vs README", compare(r, fig, slack)))
    return checks


# ---- report -----------------------------------------------------------------------------------------

def write_report(results, checks, path=REPORT):
    lines = ["# Independent re-measurement of the flip-flop energy figures", "",
             "qs/signoff/flop_refigure.py: one ngspice run per cell, corner and frequency, PULSE "
             "sources, figures by ngspice (integ() vectors, `meas` FIND, TRIG/TARG, MAX), "
             "statistics of its own, area from the drawn boundaries. Conditions as "
             "qs/signoff/flop_energy.py. Tolerance: 2 % of the reference figure, at least 0.03 fJ "
             "(energies, energy shape), 2 mV (inner spread); NED and NSD as the module docstring "
             "says. ratio = |difference| / tolerance (fails above 1).", ""]
    if results:
        lines += [f"Bench: {len(results)} ngspice runs, {sum(r['run_s'] for r in results):.0f} s of runs.", ""]
    worst = {}
    for title, rows in checks:
        if not title.endswith(STORED):
            continue
        for r in rows:
            ratio = math.inf if not r["ok"] and r["tol"] is None else (
                0.0 if r["tol"] is None else abs(r["diff"]) / r["tol"])
            if ratio >= worst.get(r["figure"], (-1,))[0]:
                worst[r["figure"]] = (ratio, title, r)
    lines += ["## Worst agreement per figure, against the stored results", "",
              "| figure | worst ratio | reference | this bench | difference | tolerance | where |",
              "|---|---|---|---|---|---|---|"]
    for key in FIGURES:
        if key in worst:
            ratio, title, r = worst[key]
            lines.append(f"| {FIGURES[key][1]} | {ratio:.2f} | {rf._fmt(r['ref'])} | {rf._fmt(r['ours'])} "
                         f"| {rf._fmt(r['diff'], '+.3g')} | {rf._fmt(r['tol'], '.3g')} "
                         f"| {title.split(' vs ')[0]} |")
    lines += ["", "## Every check", "", "| check | result | worst ratio (figure) |", "|---|---|---|"]
    for title, rows in checks:
        bad = failures(rows)
        w = max(((abs(r["diff"]) / r["tol"], r["figure"]) for r in rows if r["tol"]), default=(0.0, "-"))
        lines.append(f"| {title} | {'agrees' if not bad else 'DISAGREES: ' + ', '.join(r['figure'] for r in bad)} "
                     f"| {w[0]:.2f} ({w[1]}) |")
    lines.append("")
    for r in results:
        if r["errors"]:
            lines += [f"bench errors {r['cell']} {r['corner']} {r['mhz']} MHz:", ""]
            lines += [f"- {x}" for x in r["errors"][:10]] + [""]
    Path(path).write_text("\n".join(lines))
    return Path(path)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", help="default: ours and the kit's")
    ap.add_argument("--source", choices=("pex", "cdl"), default="pex")
    ap.add_argument("--corners", nargs="*", default=fe.CORNERS)
    ap.add_argument("--mhz", nargs="*", type=int, default=list(fe.MHZ))
    a = ap.parse_args(argv)
    results = measure_many(fe.specs(a.cells, a.corners, a.mhz), a.source)
    checks = check_all(results, a.source)
    if a.source == "pex":
        print(write_report(results, checks))
    bad = 0
    for title, rows in checks:
        f = failures(rows)
        bad += len(f)
        print(f"{title}: " + ("agrees" if not f else ", ".join(
            f"{x['figure']} {x['ours']} vs {x['ref']} (tol {x['tol']})" for x in f)))
    errs = [e for r in results for e in r["errors"]]
    print("\n".join(errs[:20]))
    return 1 if bad or errs else 0


if __name__ == "__main__":
    sys.exit(main())
