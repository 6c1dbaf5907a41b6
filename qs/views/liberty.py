"""Liberty views: characterise every cell with ngspice, write one .lib per corner, read .lib back.

    python3 -m qs.views.liberty [--source pex|cdl] [--out DIR]   # -> lib/quiet_slice_<corner>.lib

How an SABL gate is modelled (also stated in each .lib header):
  * STA sees a combinational gate: CLK has no `clock` attribute, so OpenSTA
    carries arrivals through it like through any other input.
  * CLK -> Y, Y_N: positive_unate. cell_rise = evaluation with the input rails
    already waiting (high before CLK rises); cell_fall = precharge (CLK falls).
  * rail -> every output the rail can raise: positive_unate, rise tables only.
    The rail arrives last, after CLK is high, as in a cascaded SABL chain; a
    rail times an output in the states where the DPDN waits for it (switch
    level on the schematic: without it the other rails do not conduct). An
    output never falls because a rail falls (it falls on precharge, timed by
    the CLK arc), so no fall tables.
  * Where several input states give the same arc, each table entry is the
    worst (largest) over those states.
  * internal_power on the same arcs: supply energy of the edge's phase minus
    C*V^2 for a rising output (tools add C*V^2/2 per output toggle).
  * Pin capacitance: charge drawn from the ideal ramp source over its edge /
    VDD, worst over the states, at the middle slew.
  * Leakage: DC operating point per state: precharge (CLK and rails low) and
    each evaluated input state (CLK high, output latched, set by .nodeset).
Units: ns, pF, pJ (internal energy), pW (leakage).
"""
import argparse
import itertools
import os
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from qs import paths
from qs.cells import CELLS, NAMES
from qs.signoff import spice

# Table axes: subsets of the kit's sg13g2_stdcell index_1/index_2 (x1 cells).
SLEWS = (0.0186, 0.0966, 0.3294, 1.263, 2.5074)     # ns, 20-80 %
LOADS = (0.001, 0.0234, 0.0648, 0.18, 0.3)          # pF
MID = len(SLEWS) // 2                               # slew/load index of pin caps, Verilog and arc check
LO, HI = 0.2, 0.8                                   # slew thresholds (fractions of VDD)
SETTLE = 12.0        # ns after each ramp: the slowest output edge (slow corner, 0.3 pF) ends well inside
OFFSET = 0.2         # ns from phase start to ramp start
TMAX = 0.05          # ns, largest transient step; reltol below keeps edges accurate
OPTIONS = ".option reltol=1e-4\n"
# OMP_NUM_THREADS alone leaves ngspice two threads, which thrash when runs share cores.
ONE_THREAD = "set num_threads=1\n"
SETTLED = 0.05       # an output must end each phase within 5 % of its rail
QUIET = 0.3          # the output that must not rise stays below 30 % of VDD
TIME_GROUPS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def ramp(slew):
    """Full 0-100 % ramp time of a linear edge with 20-80 % slew `slew`."""
    return slew / (HI - LO)


# ---- logic of a cell --------------------------------------------------------------------
def minterms(cell):
    """[(rails high, true-output value)] for every valid dual-rail input state."""
    c = CELLS[cell]
    out = []
    for bits in itertools.product((1, 0), repeat=len(c["inputs"])):
        env = {p[0]: bool(b) for p, b in zip(c["inputs"], bits)}
        out.append((tuple(p[1 - b] for p, b in zip(c["inputs"], bits)), bool(eval(c["fn"], {}, env))))
    return out


def cover(cell, out):
    """Minterms (tuples of high rails) after which `out` is high in evaluation."""
    want = out == CELLS[cell]["outputs"][0]
    return [m for m, v in minterms(cell) if v == want]


def raised(cell, m):
    """The output that state m raises."""
    return [o for o in CELLS[cell]["outputs"] if m in cover(cell, o)][0]


def rails(cell):
    return [p for pair in CELLS[cell]["inputs"] for p in pair]


def _cdl_nmos(cell):
    """(drain, gate, source) of every NMOS of the cell's hand-written schematic."""
    res = []
    for ln in (paths.CDL / f"{cell}.cdl").read_text().splitlines():
        f = ln.split()
        if len(f) >= 6 and f[0][0] in "Mm" and "nmos" in f[5].lower():
            res.append((f[1], f[2], f[3]))
    return res


def conducts(cell, high):
    """Switch level, on the schematic: with CLK and the rails in `high` high, do the
    rail- and CLK-gated NMOS tie one DPDN output (D or DN) to VSS?"""
    on = set(high) | {CELLS[cell]["clock"]}
    group = {}

    def root(n):
        while group.get(n, n) != n:
            n = group[n]
        return n

    for d, g, s in _cdl_nmos(cell):
        if g in on:
            group[root(d)] = root(s)
    return root("D") == root("VSS") or root("DN") == root("VSS")


def triggers(cell, m):
    """Inputs that can start the evaluation of state m: CLK (rails waiting), and each rail
    of m the DPDN waits for (without it, the other rails of m do not conduct). A rail the
    DPDN does not wait for never times the output in state m."""
    if not conducts(cell, m):
        raise ValueError(f"{cell}: the DPDN does not conduct for {m}")
    return [CELLS[cell]["clock"]] + [r for r in m if not conducts(cell, [q for q in m if q != r])]


def directions(cell, pin):
    """Output edges an arc from `pin` has: rise and fall from CLK, rise only from a rail."""
    return (True, False) if pin == CELLS[cell]["clock"] else (True,)


def arcs(cell):
    """[(related pin, output, [minterms])]: CLK arcs first, then rail arcs (a rail times an
    output in the states that raise it and wait for the rail)."""
    c = CELLS[cell]
    res = [(c["clock"], o, cover(cell, o)) for o in c["outputs"]]
    for r in rails(cell):
        for o in c["outputs"]:
            ms = [m for m in cover(cell, o) if r in triggers(cell, m)]
            if ms:
                res.append((r, o, ms))
    return res


# ---- one deck: one input state, one slew, all loads --------------------------------------
class Deck:
    """Piecewise-linear sources and per-phase measurements for one ngspice run."""

    def __init__(self, cell, corner):
        self.cell, self.corner, self.vdd = cell, corner, spice.CORNERS[corner]["vdd"]
        self.t = 0.0
        self.pwl = {p: [(0.0, 0.0)] for p in rails(cell) + [CELLS[cell]["clock"]]}
        self.meas = []          # (name, meas text); the load index is appended to each name

    def phase(self, edges, length):
        """edges: {pin: (level, slew)}; all ramps start OFFSET into the phase. Returns start time."""
        t0 = self.t
        for p, (level, slew) in edges.items():
            v0 = self.pwl[p][-1][1]
            self.pwl[p] += [(t0 + OFFSET, v0), (t0 + OFFSET + ramp(slew), level * self.vdd)]
        self.t += length
        return t0

    def m(self, name, text):
        self.meas.append((name, text))

    def edge_meas(self, tag, t0, length, pin, out, rise):
        """Delay, transition, energy of an output edge caused by `pin`, and the output's end level."""
        d, v = ("rise", "fall")[not rise], self.vdd
        a, b = (LO, HI) if rise else (HI, LO)
        self.m(f"{tag}_d", f"trig v({pin}) val={v / 2} td={t0}n {d}=1 targ v({out}) val={v / 2} td={t0}n {d}=1")
        self.m(f"{tag}_t", f"trig v({out}) val={a * v} td={t0}n {d}=1 targ v({out}) val={b * v} td={t0}n {d}=1")
        self.m(f"{tag}_e", f"integ i(vvdd) from={t0}n to={t0 + length}n")
        self.m(f"{tag}_end", f"find v({out}) at={t0 + length - OFFSET}n")

    def text(self, netlist):
        c = CELLS[self.cell]
        conn = {p: p.lower() for p in spice.subckt_ports(netlist, self.cell)}
        conn.update(VDD="vdd", VSS="0")
        src = "".join(f"v{p.lower()} {p.lower()} 0 pwl(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in w) + ")\n"
                      for p, w in self.pwl.items())
        loads = "".join(f"cl{o.lower()} {o.lower()} 0 {LOADS[0]}p\n" for o in c["outputs"])
        ctl = []
        for k, load in enumerate(LOADS):
            ctl += [f"alter cl{o.lower()} = {load}p" for o in c["outputs"]]
            ctl.append(f"tran {TMAX / 5}n {self.t}n 0 {TMAX}n")
            ctl += [f"meas tran {n}_{k} " + t for n, t in self.meas]
        return (spice.header(self.corner) + OPTIONS + f".include {netlist}\n"
                + f"vvdd vdd 0 {self.vdd}\n" + src + loads
                + spice.instance("xdut", self.cell, netlist, conn) + "\n"
                + ".control\n" + ONE_THREAD + "\n".join(ctl) + "\n.endc\n.end\n")


def state_deck(cell, corner, slew, m):
    """All arcs of minterm m at one slew: CLK edges with the rails waiting, then each rail last."""
    c = CELLS[cell]
    clk = c["clock"]
    out = [o for o in c["outputs"] if m in cover(cell, o)][0]
    other = [o for o in c["outputs"] if o != out][0]
    fast = SLEWS[0]
    long_ = ramp(max(slew, fast)) + SETTLE
    dk = Deck(cell, corner)
    lo_out, lo_oth = out.lower(), other.lower()

    def quiet(tag, t0):
        dk.m(f"{tag}_q", f"max v({lo_oth}) from={t0}n to={t0 + long_}n")

    # CLK arcs: rails wait, CLK rises (evaluation), CLK falls (precharge)
    dk.phase({r: (1, fast) for r in m}, long_)
    t0 = dk.phase({clk: (1, slew)}, long_)
    dk.edge_meas("cr", t0, long_, clk.lower(), lo_out, True)
    dk.m("cr_c", f"integ i(v{clk.lower()}) from={t0}n to={t0 + long_}n")
    quiet("cr", t0)
    t0 = dk.phase({clk: (0, slew)}, long_)
    dk.edge_meas("cf", t0, long_, clk.lower(), lo_out, False)
    dk.m("cf_c", f"integ i(v{clk.lower()}) from={t0}n to={t0 + long_}n")
    dk.phase({r: (0, fast) for r in m}, long_)
    # rail arcs: CLK high, the other rails of m, then rail r last
    for i, r in enumerate(m):
        if r not in triggers(cell, m):          # the DPDN does not wait for r: no r arc in m
            continue
        tag = f"r{i}"
        dk.phase({clk: (1, fast)}, long_)
        dk.phase({q: (1, fast) for q in m if q != r}, long_)
        t0 = dk.phase({r: (1, slew)}, long_)
        dk.edge_meas(tag + "r", t0, long_, r.lower(), lo_out, True)
        dk.m(tag + "r_c", f"integ i(v{r.lower()}) from={t0}n to={t0 + long_}n")
        quiet(tag + "r", t0)
        dk.phase({clk: (0, fast)}, long_)
        t0 = dk.phase({q: (0, slew if q == r else fast) for q in m}, long_)
        dk.m(tag + "f_c", f"integ i(v{r.lower()}) from={t0}n to={t0 + long_}n")
    return dk, out


def _run_state(job):
    cell, corner, si, mi, netlist, run_root = job
    m = minterms(cell)[mi][0]
    dk, out = state_deck(cell, corner, SLEWS[si], m)
    run_dir = Path(run_root) / f"{cell}_{corner}_m{mi}_s{si}"
    _, meas = spice.run(dk.text(netlist), run_dir)
    vdd = dk.vdd
    res = {}
    for k, load in enumerate(LOADS):
        def g(name):
            key = f"{name}_{k}"
            if key not in meas:
                raise RuntimeError(f"measurement {key} missing in {run_dir}")
            return meas[key]

        # phase tags -> (related pin, rise?)
        tags = [("cr", CELLS[cell]["clock"], True), ("cf", CELLS[cell]["clock"], False)]
        tags += [(f"r{i}r", r, True) for i, r in enumerate(m) if r in triggers(cell, m)]
        for tag, pin, rise in tags:
            end = g(tag + "_end") / vdd
            if abs(end - rise) > SETTLED:
                raise RuntimeError(f"{run_dir}: {out} ended at {end:.2f} VDD after {tag} (load {load} pF)")
            if rise and g(tag + "_q") / vdd > QUIET:
                raise RuntimeError(f"{run_dir}: the other output rose after {tag} (load {load} pF)")
            energy = -g(tag + "_e") * vdd * 1e12 - (load * vdd * vdd if rise else 0.0)   # pJ
            res[(pin, out, rise, k)] = dict(delay=g(tag + "_d") * 1e9, trans=g(tag + "_t") * 1e9,
                                            energy=energy)
        # pin charge (pC) / VDD -> pF; the source delivers negative current on a rise
        caps = [(CELLS[cell]["clock"], True, -g("cr_c")), (CELLS[cell]["clock"], False, g("cf_c"))]
        for i, r in enumerate(m):
            if r in triggers(cell, m):
                caps += [(r, True, -g(f"r{i}r_c")), (r, False, g(f"r{i}f_c"))]
        for pin, rise, q in caps:
            res[("cap", pin, rise, k)] = q / vdd * 1e12
    return si, mi, res


# ---- leakage: one transient, one instance per state, currents once settled --------------
LEAK_T = 1000.0     # ns: every state has settled (supply current flat) long before
LEAK_OPT = ".option method=gear\n"   # trapezoidal rings in source currents at large steps


def leakage(cell, corner, netlist, run_root):
    """{when-string: leakage pW} for precharge and every evaluated state.

    A DC operating point cannot be used: the evaluated sense amplifier is
    bistable and Newton lands on its metastable point. So each state is
    reached by a normal precharge -> evaluation transient instead."""
    c = CELLS[cell]
    clk = c["clock"]
    vdd = spice.CORNERS[corner]["vdd"]
    fast = ramp(SLEWS[0])
    states = [((), None)] + [(m, [o for o in c["outputs"] if m in cover(cell, o)][0]) for m, _ in minterms(cell)]
    lines, checks = [], []
    for i, (m, out) in enumerate(states):
        high = set(m) | ({clk} if out else set())
        conn = {p: f"{p.lower()}_{i}" for p in spice.subckt_ports(netlist, cell)}
        conn.update(VDD=f"vdd_{i}", VSS="0")
        lines.append(f"vvdd_{i} vdd_{i} 0 {vdd}")
        for p in rails(cell) + [clk]:
            t = 2 * OFFSET if p == clk else OFFSET         # rails first, then CLK
            v = vdd if p in high else 0
            lines.append(f"v{p.lower()}_{i} {p.lower()}_{i} 0 pwl(0 0 {t}n 0 {t + fast}n {v})")
        lines.append(spice.instance(f"xs{i}", cell, netlist, conn))
        checks += [(f"{o.lower()}_{i}", vdd if o == out else 0.0) for o in c["outputs"]]
    end = f"at={LEAK_T}n"
    deck = (spice.header(corner) + LEAK_OPT + f".include {netlist}\n" + "\n".join(lines) + "\n"
            + ".control\n" + ONE_THREAD + f"tran 1n {LEAK_T + OFFSET}n 0 {LEAK_T / 100}n\n"
            + "".join(f"meas tran lk_{i} find i(vvdd_{i}) {end}\n" for i in range(len(states)))
            + "".join(f"meas tran lv_{n} find v({n}) {end}\n" for n, _ in checks)
            + ".endc\n.end\n")
    run_dir = Path(run_root) / f"{cell}_{corner}_leak"
    _, meas = spice.run(deck, run_dir)
    for n, level in checks:
        if abs(meas[f"lv_{n}"] - level) > SETTLED * vdd:
            raise RuntimeError(f"{run_dir}: {n} = {meas[f'lv_{n}']:.3f} V, expected {level}")
    res = {}
    for i, (m, out) in enumerate(states):
        high = set(m) | ({clk} if out else set())
        when = "&".join(p if p in high else "!" + p for p in [clk] + rails(cell))
        res[when] = -meas[f"lk_{i}"] * vdd * 1e12
    return res


# ---- characterisation of all cells at one corner ------------------------------------------
def characterise(corner, source="pex", cells=NAMES, workers=None):
    """{cell: dict(tables, caps, leak)} at one corner; runs in a process pool."""
    run_root = paths.build("liberty", source, corner)
    jobs, nets = [], {}
    for cell in cells:
        nets[cell] = spice.netlist(cell, source)
        if not Path(nets[cell]).is_file():
            raise FileNotFoundError(f"no {source} netlist {nets[cell]}")
        jobs += [(cell, corner, si, mi, str(nets[cell]), str(run_root))
                 for si in range(len(SLEWS)) for mi in range(len(minterms(cell)))]
    workers = min(workers or os.cpu_count(), os.cpu_count(), len(jobs))
    raw = {cell: {} for cell in cells}
    with ProcessPoolExecutor(max_workers=workers) as ex:
        leaks = {cell: ex.submit(leakage, cell, corner, str(nets[cell]), str(run_root)) for cell in cells}
        for job, (si, mi, res) in zip(jobs, ex.map(_run_state, jobs)):
            raw[job[0]][(si, mi)] = res
    out = {}
    for cell in cells:
        by_slew = [[raw[cell][(si, mi)] for mi in range(len(minterms(cell)))] for si in range(len(SLEWS))]

        def worst(results, key, q=None):
            return max((res[key] if q is None else res[key][q]) for res in results if key in res)

        tables = {(pin, o, rise, q): [[worst(by_slew[si], (pin, o, rise, k), q) for k in range(len(LOADS))]
                                      for si in range(len(SLEWS))]
                  for pin, o, _ in arcs(cell) for rise in directions(cell, pin)
                  for q in ("delay", "trans", "energy")}
        caps = {(pin, rise): max(worst(by_slew[MID], ("cap", pin, rise, k)) for k in range(len(LOADS)))
                for pin in rails(cell) + [CELLS[cell]["clock"]] for rise in (True, False)}
        out[cell] = dict(tables=tables, caps=caps, leak=leaks[cell].result())
    return out


# ---- writer ---------------------------------------------------------------------------------
def num(v):
    return f"{v:.6g}"


def area(cell):
    """Cell area in um^2 from the LEF abstract, None while there is no layout."""
    lef = paths.LEF / "quiet_slice.lef"
    if not lef.is_file():
        return None
    m = re.search(rf"MACRO {cell}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text(), re.S)
    return float(m.group(1)) * float(m.group(2)) if m else None


def lib_name(corner):
    return f"quiet_slice_{spice.CORNERS[corner]['name']}"


def lib_path(corner, out_dir=None):
    return Path(out_dir or paths.LIB) / f"{lib_name(corner)}.lib"


HEADER_NOTE = """\
  Generated by qs.views.liberty (python3 -m qs.views.liberty); do not edit.
  Characterised with ngspice on {netlist} netlists, corner {corner}.

  SABL modelling: each cell is a combinational gate for STA (CLK has no
  clock attribute, so arrivals propagate through it).
    CLK -> Y, Y_N   positive_unate; cell_rise = evaluation with the input
                    rails already high, cell_fall = precharge (CLK falls).
    rail -> output  positive_unate, rise tables only, for each output the
                    rail can raise: the rail arrives last, after CLK rose
                    (cascaded SABL). Outputs fall only on precharge.
  Tables hold the worst value over the input states giving the arc.
  internal_power = supply energy of the edge minus C*V^2 on a rising output.
  Pin capacitance: worst charge/VDD at input slew {mid_slew} ns.
  Leakage per state: precharge, and each evaluated input state.
"""


def table(name, template, rows, ind="        "):
    vals = ", \\\n".join(f'{ind}  "' + ", ".join(num(v) for v in row) + '"' for row in rows)
    return (f"{ind}{name} ({template}) {{\n"
            f'{ind}  index_1 ("{", ".join(num(s) for s in SLEWS)}");\n'
            f'{ind}  index_2 ("{", ".join(num(c) for c in LOADS)}");\n'
            f"{ind}  values ( \\\n{vals} \\\n{ind}  );\n{ind}}}\n")


def function(cell, out, mul="*", add="+"):
    """Boolean function of an output over the rails (and CLK): sum of its minterms."""
    terms = [mul.join(m) for m in cover(cell, out)]
    return f"{CELLS[cell]['clock']}{mul}(" + add.join(f"({t})" for t in terms) + ")"


def cell_text(cell, data):
    c = CELLS[cell]
    clk = c["clock"]
    t = data["tables"]
    s = [f"  cell ({cell}) {{\n"]
    a = area(cell)
    if a is not None:
        s.append(f"    area : {num(a)};\n")
    leak = data["leak"]
    s.append(f"    cell_leakage_power : {num(sum(leak.values()) / len(leak))};\n")
    for when, v in leak.items():
        s.append(f'    leakage_power () {{\n      value : {num(v)};\n      when : "{when}";\n    }}\n')
    for o in c["outputs"]:
        s.append(f'    pin ({o}) {{\n      direction : output;\n      function : "{function(cell, o)}";\n'
                 f"      max_capacitance : {num(LOADS[-1])};\n")
        my = [(pin, ms) for pin, oo, ms in arcs(cell) if oo == o]
        for pin, _ in my:
            s.append(f'      timing () {{\n        related_pin : "{pin}";\n'
                     "        timing_sense : positive_unate;\n        timing_type : combinational;\n")
            for rise in directions(cell, pin):
                d = ("rise", "fall")[not rise]
                s.append(table(f"cell_{d}", "delay_template", t[(pin, o, rise, "delay")]))
                s.append(table(f"{d}_transition", "delay_template", t[(pin, o, rise, "trans")]))
            s.append("      }\n")
        for pin, _ in my:
            s.append(f'      internal_power () {{\n        related_pin : "{pin}";\n')
            for rise in directions(cell, pin):
                d = ("rise", "fall")[not rise]
                s.append(table(f"{d}_power", "energy_template", t[(pin, o, rise, "energy")]))
            s.append("      }\n")
        s.append("    }\n")
    for pin in rails(cell) + [clk]:
        r, f = data["caps"][(pin, True)], data["caps"][(pin, False)]
        s.append(f"    pin ({pin}) {{\n      direction : input;\n      capacitance : {num((r + f) / 2)};\n"
                 f"      rise_capacitance : {num(r)};\n      fall_capacitance : {num(f)};\n"
                 f"      max_transition : {num(SLEWS[-1])};\n    }}\n")
    s.append("  }\n")
    return "".join(s)


def lib_text(corner, chars, source):
    c = spice.CORNERS[corner]
    name = lib_name(corner)
    idx = f'    index_1 ("{", ".join(num(x) for x in SLEWS)}");\n    index_2 ("{", ".join(num(x) for x in LOADS)}");\n'
    head = HEADER_NOTE.format(netlist=source, corner=c["name"], mid_slew=num(SLEWS[MID]))
    return (f"/*\n{head}*/\nlibrary ({name}) {{\n"
            "  delay_model : table_lookup;\n"
            '  time_unit : "1ns";\n  voltage_unit : "1V";\n  current_unit : "1uA";\n'
            '  leakage_power_unit : "1pW";\n  pulling_resistance_unit : "1kohm";\n'
            "  capacitive_load_unit (1, pf);\n"
            f"  nom_process : 1;\n  nom_temperature : {num(c['temp'])};\n  nom_voltage : {num(c['vdd'])};\n"
            f"  operating_conditions ({name}) {{\n    process : 1;\n    temperature : {num(c['temp'])};\n"
            f"    voltage : {num(c['vdd'])};\n  }}\n  default_operating_conditions : {name};\n"
            + "".join(f"  input_threshold_pct_{d} : 50;\n  output_threshold_pct_{d} : 50;\n"
                      f"  slew_lower_threshold_pct_{d} : {num(LO * 100)};\n"
                      f"  slew_upper_threshold_pct_{d} : {num(HI * 100)};\n" for d in ("rise", "fall"))
            + "  slew_derate_from_library : 1;\n"
            f"  default_max_transition : {num(SLEWS[-1])};\n"
            "  default_input_pin_cap : 0;\n  default_output_pin_cap : 0;\n  default_inout_pin_cap : 0;\n"
            "  default_leakage_power_density : 0;\n  default_cell_leakage_power : 0;\n"
            "  default_fanout_load : 1;\n"
            "  lu_table_template (delay_template) {\n    variable_1 : input_net_transition;\n"
            "    variable_2 : total_output_net_capacitance;\n" + idx + "  }\n"
            "  power_lut_template (energy_template) {\n    variable_1 : input_transition_time;\n"
            "    variable_2 : total_output_net_capacitance;\n" + idx + "  }\n"
            + "".join(cell_text(cell, chars[cell]) for cell in chars) + "}\n")


def write(corner, source="pex", out_dir=None, cells=NAMES):
    chars = characterise(corner, source, cells)
    p = lib_path(corner, out_dir)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(lib_text(corner, chars, source))
    return p


def write_all(source="pex", out_dir=None):
    return [write(corner, source, out_dir) for corner in spice.CORNERS]


# ---- reader and comparison -----------------------------------------------------------------
class Group:
    def __init__(self, kind, args):
        self.kind, self.args, self.attrs, self.groups = kind, args, [], []

    def find(self, kind, args=None):
        return [g for g in self.groups if g.kind == kind and (args is None or g.args == args)]

    def attr(self, name):
        return next((v for k, v in self.attrs if k == name), None)

    def label(self):
        return f"{self.kind}({self.args})"


TOKEN = re.compile(r'"(?:\\.|[^"])*"|[{}();:,]|[^\s{}();:,"]+')


def read(path):
    """Parse a Liberty file into a tree of Group; attribute values are strings or lists of strings."""
    text = re.sub(r"/\*.*?\*/", "", Path(path).read_text(), flags=re.S).replace("\\\n", " ")
    toks = TOKEN.findall(text)
    root = Group("root", "")
    stack, i = [root], 0
    while i < len(toks):
        t = toks[i]
        if t == "}":
            stack.pop()
            i += 1
        elif toks[i + 1] == ":":                      # simple attribute  name : value ;
            j = toks.index(";", i)
            stack[-1].attrs.append((t, " ".join(toks[i + 2:j]).strip('"')))
            i = j + 1
        elif toks[i + 1] == "(":                      # group or complex attribute
            j = toks.index(")", i)
            args = [a.strip('"') for a in toks[i + 2:j] if a != ","]
            if toks[j + 1] == "{":
                g = Group(t, ", ".join(args))
                stack[-1].groups.append(g)
                stack.append(g)
            else:
                stack[-1].attrs.append((t, args))
            i = j + 2
        else:
            raise ValueError(f"{path}: cannot parse near {' '.join(toks[i:i + 5])}")
    return root.groups[0]


def numbers(value):
    """Floats in an attribute value (a string or a list of "a, b, c" strings), or None."""
    items = value if isinstance(value, list) else [value]
    try:
        return [float(x) for s in items for x in s.replace(",", " ").split()]
    except ValueError:
        return None


def values(g):
    """Rows of a table group as lists of floats."""
    return [numbers(r) for r in g.attr("values")]


def compare(committed_path, fresh_path, rel=0.01, abs_ns=0.0005):
    """Differences between two Liberty files: structure, strings, and figures outside
    `rel` (or, for times in ns, outside `abs_ns` as well)."""
    diffs = []

    def walk(a, b, where, timed):
        timed = timed or a.kind in TIME_GROUPS
        if [k for k, _ in a.attrs] != [k for k, _ in b.attrs]:
            diffs.append(f"{where}: attributes {[k for k, _ in a.attrs]} != {[k for k, _ in b.attrs]}")
        for (k, va), (_, vb) in zip(a.attrs, b.attrs):
            na, nb = numbers(va), numbers(vb)
            if na is None or nb is None:
                if va != vb:
                    diffs.append(f"{where}/{k}: {va!r} != {vb!r}")
            elif len(na) != len(nb):
                diffs.append(f"{where}/{k}: {len(na)} figures != {len(nb)}")
            else:
                for i, (x, y) in enumerate(zip(na, nb)):
                    ok = abs(x - y) <= rel * max(abs(x), abs(y)) or (timed and abs(x - y) <= abs_ns)
                    if not ok:
                        diffs.append(f"{where}/{k}[{i}]: {x:g} != {y:g}")
        if [g.label() for g in a.groups] != [g.label() for g in b.groups]:
            diffs.append(f"{where}: groups {[g.label() for g in a.groups]} != {[g.label() for g in b.groups]}")
        for ga, gb in zip(a.groups, b.groups):
            rp = ga.attr("related_pin")
            walk(ga, gb, f"{where}/{ga.label()}" + (f"[{rp}]" if rp else ""), timed)

    walk(read(committed_path), read(fresh_path), Path(committed_path).name, False)
    return diffs


def arc_table(lib, cell, out, related, kind):
    """The values rows of table `kind` (e.g. cell_rise) of arc related -> out in a read library."""
    c = lib.find("cell", cell)[0]
    pin = c.find("pin", out)[0]
    for t in pin.find("timing"):
        if t.attr("related_pin") == related:
            g = t.find(kind)
            if g:
                return values(g[0])
    raise KeyError(f"{cell}: no {kind} for {related} -> {out}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--source", default="pex", choices=("pex", "cdl"))
    ap.add_argument("--out", default=None, help="output folder (default lib/)")
    a = ap.parse_args()
    for p in write_all(a.source, a.out):
        print(p)


if __name__ == "__main__":
    main()
