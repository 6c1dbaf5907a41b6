# quiet-slice

A secure cell library for the IHP SG13G2 130 nm open kit: sense-amplifier based
logic (SABL) whose differential pull-down network (DPDN) can have its inner
nodes equalised during precharge (the charge-redistribution method of
shared/refs/000), in one pitch-matched bit slice, drawn from one rule table and
signed off with the kit's own DRC and LVS, Magic extraction and ngspice.

## Two commands

On a fresh machine with the kit in `$PDK_ROOT` (ihp-sg13g2), KLayout, Magic,
ngspice 45, Icarus Verilog and OpenSTA on the PATH:

    make signoff   # main job: build every cell and view (GDS, LEF, Liberty, Verilog), sign them all off
    make test      # what CI runs: build the GDS and extraction, run every check (pytest)

Both install the Python packages the project imports (`requirements.txt`:
klayout, numpy, matplotlib, pytest) first. `.ci/run` calls `make test`, then
prints UNMET.md and the sign-off summary (cell x step). Pinned to two cores
(`taskset -c 0,1`) it takes 62 minutes with the flip-flops (37 minutes on six
cores; the two-core figure is a row of UNMET.md); each test file starts its
independent tool runs (DRC, LVS, damaged copies, simulations) side by side, one
process per usable core. The Liberty files are not characterised again in CI:
their headers record the sha256 of each extracted netlist they come from, a
test compares those with today's extraction and characterises the central
cell again at typ, and the independent benches re-measure every entry type. Without the kit every
kit-bound test reports `nokit`; in CI (`CI=true`) that is a failure. Every
package the mission names is served here; no substitute was needed.

## Cells

<!-- cell-table -->
| cell | form | W x H (um) | area (um2) | E/cycle from VDD, mean [min..max] (fJ) | E CLK pin (fJ) | NED | NSD | memory effect (mV) | CLK->Y / CLK->Y_N (ps) |
|---|---|---|---|---|---|---|---|---|---|
| qs_and2_sabl_1 | plain | 6.72 x 7.56 | 50.8 | 42.2 [42.1..42.4] | 3.49 | 0.0064 | 0.0022 | 203 | 452 / 448 |
| qs_xor2_sabl_1 | plain | 6.72 x 7.56 | 50.8 | 41.7 [41.6..41.7] | 2.96 | 0.0028 | 0.0008 | 138 | 442 / 442 |
| qs_and2_sw1_1 | sw1 | 19.68 x 7.56 | 148.8 | 54.1 [53.8..54.5] | 8.39 | 0.0132 | 0.0030 | 55 | 495 / 492 |
| qs_xor2_sw1_1 | sw1 | 11.04 x 7.56 | 83.5 | 47.3 [47.2..47.3] | 4.24 | 0.0031 | 0.0010 | 27 | 464 / 464 |
| qs_and2_sw2_1 | sw2 | 9.60 x 7.56 | 72.6 | 58.7 [58.6..58.8] | 5.59 | 0.0033 | 0.0013 | 0 | 571 / 533 |
| qs_xor2_sw2_1 | sw2 | 9.60 x 7.56 | 72.6 | 58.2 [58.2..58.3] | 4.97 | 0.0014 | 0.0006 | 0 | 511 / 511 |
<!-- /cell-table -->

Forms: `sabl` is plain SABL; `sw1` adds the single switch of shared/refs/000
(Figs. 7, 9: one PMOS, gate CLK, ties n1 to n2 while CLK is low), `sw2` the
dual switch (Figs. 8, 11: a PMOS from each of n1 and n2 to VDD). A switched
gate is its plain gate, placement and wiring unchanged, with the switch
fingers at both outer ends of the PMOS row (see "Equalised SABL" below).

Figures at typ (1.2 V, 25 C) from the memory-effect bench on the
Magic-extracted netlist at 100 MHz (10 ns period, rails lagging CLK by
150 ps, 5 fF on each output), over all 16 (previous, current) input pairs.
E/cycle from VDD: supply energy of one period (evaluation and the precharge
after it); E CLK pin: net energy the CLK source delivers over the same
period; NED = (Emax - Emin) / Emax, NSD = sigma(E) / mean(E); CLK->Y /
CLK->Y_N: CLK 50 % to the rising output 50 % (with the 150 ps input lag),
mean over the pairs where that output rises. Full tables, slow corner and
the kit's WDDL pair beside each cell: reports/memory_effect.md.

Every figure of this table and of that report's summary (each cell and WDDL
gate, typ and slow) is re-measured by a second, independent bench
(`python3 -m qs.signoff.refigure`: one ngspice run per pair, PULSE sources,
Gear integration, ngspice `meas` for energies, inner nodes and delays) and
must agree within 2 %, with floors where 2 % of a figure is below what two
benches agree to (0.03 fJ, 1 ps, 2 mV; NED, NSD and the min/max spread are
compared as its docstring says); margins in reports/refigure.md.

Capacitance balance: for every complementary node pair of the cell list
(Z/ZN, D/DN, Y/Y_N; n1/n2 for XOR) the total capacitance of the extracted
nodes, wiring (every extracted C on the node) plus device terminals (charge
drawn over a 0 -> VDD swing, kit models in ngspice), must agree within 2 %
or 0.05 fF (`python3 -m qs.signoff.balance`, reports/balance.md; the
convention is stated at the top of qs/signoff/balance.py).

## Flip-flops

<!-- flop-table -->
| cell | W x H (um) | area (um2) | E/cycle from VDD, mean [min..max] (fJ) | E CLK pin (fJ) | E random data, VDD + CLK (fJ) | NED | NSD | clk->Q rise / fall (ps) |
|---|---|---|---|---|---|---|---|---|
| qs_saffr_1 | 8.64 x 7.56 | 65.3 | 65.78 [65.04..66.61] | 4.12 | 69.86 | 0.0236 | 0.0082 | 289 / 291 |
| sg13g2_dfrbp_1 | 13.92 x 3.78 | 52.6 | 50.44 [26.93..74.73] | 1.89 | 52.25 | 0.6397 | 0.3611 | 219 / 212 |
| qs_saffsc_1 | 11.04 x 7.56 | 83.5 | 85.61 [81.99..93.33] | 5.97 | 89.51 | 0.1215 | 0.0429 | n/a / n/a |
| sg13g2_sdfbbp_1 | 16.80 x 3.78 | 63.5 | 53.31 [27.33..82.30] | 2.10 | 55.06 | 0.6679 | 0.3924 | 366 / 312 |
<!-- /flop-table -->

Our sense-amplifier flip-flops (qs_saffr_1: asynchronous reset; qs_saffsc_1:
reset and scan) each above the kit's static flip-flop it stands for
(sg13g2_dfrbp_1, sg13g2_sdfbbp_1), all extracted with Magic, at typ and
100 MHz with 5 fF on Q and Q_N. Every cell gets the same data: D constant 0,
constant 1, toggling, seeded random, and every ordered pair of input states
(D; D and SI for the scan cells, whose SE is low). Ours take D/D_N in the
SABL convention (capture at the CLK fall, Q or Q_N rising in the next CLK
high), the kit's a single-rail D set 150 ps after their capture edge (the CLK
rise). E/cycle from VDD, NED and NSD as in the cells' table, over every
measured cycle of every pattern; E random data: the random pattern's mean,
VDD plus the CLK pin; clk->Q rise / fall: CLK 50 % to Q rising / to Q_N rising
(ours) or Q falling (kit), worst over the cycles. Area: ours from the layout
(sites x 0.48 um x 7.56 um), the kit's from its LEF. Slow corner, 500 MHz,
per-pattern energies and the goals (NED <= 2 %, area <= 1.2 x the kit cell's,
energy and clk->Q against the kit's): reports/flop_energy.md
(`python3 -m qs.signoff.flop_energy`). Every figure there and here is
re-measured by an independent bench within 2 % (`python3 -m
qs.signoff.flop_refigure`, margins in reports/flop_refigure.md).

Timing discipline (one CLK net for gates and flip-flops; also in each
Liberty header and in cdl/qs_saffr_1.cdl):

| CLK phase | SABL gates | flip-flop |
|---|---|---|
| rise | evaluation starts | launch: the slave reads the master, exactly one of Q / Q_N rises |
| high | outputs rise through the chain (one rail of each pair) | master cleared once the slave has resolved; Q / Q_N held |
| fall | precharge starts (outputs fall after the CLK->Y fall delay) | capture: the master sense amplifier resolves on D / D_N |
| low | outputs low | master holds the value (static); Q = Q_N = 0 |

So a path flip-flop -> gates -> flip-flop has the high phase: Q rises after
the CLK rise, every gate's output must rise before the CLK fall less the
capturing flip-flop's setup, and the last gate must hold its output until the
hold time after the CLK fall (its precharge delay is that hold path). Only CLK
is a clock net: the flip-flops' Q / Q_N are launched by the CLK rise
(`rising_edge` arcs), fall in precharge (`falling_edge` arcs), and the gates'
CLK arcs are edge arcs too (see "Timing views").

Liberty model of the flip-flops (`qs/views/liberty_flop.py`): an `ff (IQ,IQN)`
group, `clocked_on : "!CLK"` (capture at the fall), `next_state` D (scan:
`(D&!SE)|(SI&SE)`), `clear : "!RESET_B"`; CLK -> Q, Q_N `rising_edge`
(evaluation) and `falling_edge` (precharge); RESET_B -> Q / Q_N `clear`
arcs; `setup_falling` / `hold_falling` of D, D_N (SE, SI, SI_N) against CLK,
found by bisection on the extracted netlist after the previous capture that
is worst for the search (the master keeps a trace of the cycle before);
`recovery_falling` / `removal_falling` of RESET_B; minimum pulse widths of
CLK high and low and of RESET_B low. A search that finds no failure inside
its window (+-600 ps and half the two ramps; a hold up to the end of the CLK
low phase) gives the window's end, the safe side; a search that finds no
pass there (the cell captures wrong) is named in the cell group, which is
then `dont_use`. Setup + hold windows may be negative: the master keeps a
trace of the rail that was high in the CLK high phase.

qs_saffsc_1 has no timing views yet (no Liberty group; its Verilog model is
the function without a specify block): its extracted netlist captures wrong
in functional mode (the SI pair's common source TS, charged while CLK is
low, and the SI rails' coupling into A1 / A2 bias the sense amplifier; its
M / MN differ by 17 %). `qs.cells` marks it `timed=False`, a test keeps that
flag true to the energy bench, and UNMET.md lists the miss. The next step is
its placement: a select device on the A side of each input pair (tried on
the extracted netlist: no wrong capture at typ, still wrong at slow) and
complementary wiring of equal length. Every entry type is measured again at three points by an
independent bench (`python3 -m qs.signoff.arc_flop`, reports/arc_flop.md).

## Equalised SABL: what the extracted cells show

The die's question: does SABL stay data-independent once n1 and n2 are
equalised during precharge, and at what energy? From the extracted cells
(reports/memory_effect.md: gate x form x corner, energy overhead of each
switched form over its plain gate; plots reports/memory_qs_and2_sabl_1.png,
reports/memory_qs_xor2_sabl_1.png):

- The dual switch removes the memory effect at every size (0.00 mV at typ and
  slow, both gates) for about +40 % energy per cycle (VDD plus the CLK pin):
  both inner nodes start every evaluation at VDD.
- The single switch does not, at any size worth drawing: n1 and n2 sit near
  0 V in precharge, so the PMOS between them (gate at 0 V) has |Vgs| below
  |Vth| and passes little charge. reports/switch_sweep.md sweeps it on the
  extracted cell from 2 x 0.30 um to 2 x 16 x 0.75 um: at the dual switch's
  energy it still leaves 20 to 55 mV; it reaches about 6 mV (slow) only past
  +60 % energy. Two of its rows besides the committed ones are re-measured in CI
  by the independent bench (tests/test_sweep.py).
- The switch sizes are the sweep's picks (rule in qs/signoff/sweep.py and in
  each CDL header): dual switch 1 x 0.30 um at each end; single switch the
  least memory effect within the dual switch's energy, 8 x 0.75 um at each
  end for AND/NAND, 2 x 0.75 um for XOR/XNOR. Figures the cells miss are rows
  of UNMET.md.
- The mission's planted faults are CI tests (tests/test_damage.py): the
  equalising PMOS deleted from qs_and2_sw1_1 and one of the two from
  qs_xor2_sw2_1 in layout copies, and A/A_N swapped on both switched AND/NAND
  gates; each is caught by the kit's LVS against the hand-written CDL and by
  the memory-effect bench on the copy's extraction (effect above 5 mV and above
  the intact cell's; the wrong output rising).

## The slice

- 7.56 um high (18 tracks of 0.42 um), width a whole number of 0.48 um sites
  (LEF SITE `qs_slice`, lef/qs_slice_site.lef).
- VSS and VDD on Metal1 along the bottom and top edge, each with its own ptap /
  ntap on every site; rows abut mirrored about X (VDD meets VDD).
- Clock (precharge) as vertical Metal2 pins on the first and the last site
  column (one net, two spines: the clock wiring is as symmetric as the gate).
- Dual-rail data pins on Metal3, centred on the 0.42 um tracks.
- Every internal node (sense nodes `Z`/`ZN`, DPDN outputs `D`/`DN`, foot `F`,
  inner DPDN nodes `n1`/`n2`) is labelled and keeps its name through LVS and
  extraction.

## Balance: how an SABL gate is drawn

The plain gates share one template, `qs/cells/sabl.py` (14 sites, 6.72 x 7.56 um):

    R4  Y MP4 VDD MP0 Z MP2 VDD  |  VDD MP3 ZN MP1 VDD MP5 Y_N      PMOS, under VDD
    R3            Z MN0 D MN2 DN MN1 ZN                            sense amplifier NMOS
    R2  P g D g Q g F g P g DN g Q                                  DPDN, one chain
    R1  Y MN10 VSS   VSS MN9A F MN9B VSS   VSS MN11 Y_N             outputs, split foot

- The device layers are exact mirror images about the cell's centre line
  (a test XORs them with their mirror). The true half's wiring (Y, Z, D) is
  written once and mirrored onto the false half (Y_N, ZN, DN).
- Two pairs must cross the axis: the sense amplifier's cross-coupling and the
  DPDN's second-level nodes. Each crossing pair is drawn point-symmetric: the
  same lengths of Metal1 and Metal2 one track apart, with the same neighbours
  (a CLK wire on track 11 under Z as on track 14 over ZN).
- AND/NAND uses the fully connected DPDN (D and DN two devices each, n1 and n2
  three each, every discharge two deep); XOR/XNOR the DPDN of Fig. 4b, which
  maps onto itself, so its inputs mirror too. The mirror maps A and A_N
  onto themselves, so only the wiring makes them load the cell alike: both
  cross low on Metal3 (tracks 3 and 4), far from D/DN on track 10, and A_N
  runs Metal2 beside CLK as A's pin does (the XOR's NED fell from 0.80 % to
  0.28 %, the dual-switch XOR's from 0.85 % to 0.14 %).
- Wiring is written explicitly on the grid (`qs/cells/slice.py` lists the
  elements) rather than found by a router, so that mirror images stay mirror
  images.
- Switched forms: R4 is full from column -7 to 7 and R3 blocks the centre,
  so the switch fingers sit at both outer ends of R4 (the cell grows by whole
  sites), left and right chains mirror images; P (n1 or n2) runs out on
  track 6 to the left chain, Q to the right one, and the single switch also
  brings Q left on track 5 and P right on track 7 (point images, as the
  DPDN's own P/Q wiring). A VDD column between each output column and its
  switch keeps Y from coupling into the inner node (0.8 fF without it; NED
  of the extracted dual-switch XOR fell from 2.7 % to 0.85 %).

## Timing views

`lib/quiet_slice_typ_1p20V_25C.lib` and `lib/quiet_slice_slow_1p08V_125C.lib`
are characterised from the extracted netlist (5 slews x 5 loads, the kit's
axes). An SABL gate's CLK -> Y / Y_N arcs hold the evaluation with the rails
waiting (cell_rise) and the precharge (cell_fall); each data rail -> the
outputs it can raise is a positive-unate rise arc (the rail arriving last,
as in a cascaded SABL chain; only in the states whose DPDN waits for that
rail). Every measured edge follows a full cycle of every input state and
each table entry is the worst over the states before it; the transient step
is refined on the edges (a re-run of the lightest point with ten times finer
steps agrees within 2 %, a test). Details at the top of
`qs/views/liberty.py`. `verilog/` models take their `specify` delays from the
typical file. Parallel ngspice runs: `QS_WORKERS` (default: one per core).

The STA model: a gate's CLK is a clock pin and its CLK arcs are edge arcs,
`rising_edge` (evaluation) and `falling_edge` (precharge); the rail arcs are
combinational, so a path from a flip-flop runs through the gates. Through
combinational CLK arcs OpenSTA would carry the clock to every gate output
and every data pin they drive; with edge arcs the clock network ends at the
CLK pins, and OpenSTA starts paths at a gate's CLK edges (calling the gate a
flip-flop). `python3 -m qs.signoff.sta` (the test step `sta`) times a block
of our cells alone at typ and slow: our flip-flop -> AND2 -> XOR2 -> our
flip-flop, one clock CLK of 10 ns. Setup and hold are checked at the
capturing flip-flop's D / D_N against the CLK fall: setup on the path from
the launching flip-flop (Q rises after the CLK rise) through both gates'
rail arcs, hold on the last gate's precharge (its outputs fall after the CLK
fall the flip-flop captures at). OpenSTA's clock network there holds the
four CLK pins and nothing else (a copy of the library with combinational
CLK arcs fails that test).

Every entry type of both files is measured again by an independent bench
(`python3 -m qs.signoff.arc`, its own decks and measurements; the test step
`arc`): cell_rise / cell_fall, rise / fall transitions, internal rise / fall
energy, timing_type (each CLK table on the CLK edge the output moves on) and
timing_sense, the set of arcs (found by simulation: a rail times an output
only where the output waits for it), every input pin's rise / fall
capacitance and every `when` leakage state, at the fastest slew and lightest
load, the middle and the slowest slew and heaviest load. Worst over previous
states and states by an explicit loop (one instance of the cell per previous
state, state and trigger), PULSE sources, `meas` crossings, an in-circuit
charge meter for energies, DC operating points for leakage. Agreement: 5 % or
2 ps (delays, transitions), 5 % or 0.5 fJ (internal energy; why 0.5 fJ: the
bench's docstring), 10 % (capacitance, leakage); margins in reports/arc.md.
About 6.5 min on two cores for the six gates (at most four ngspice processes).

## How a cell is made

rules -> cells -> views -> sign-off -> reports:

| folder | what |
|---|---|
| `qs/rules.py` | the one rule table (kit values, kit names such as `M1_b`), layer map, slice grid |
| `qs/draw.py` | drawing primitives: MOS chains, contacts, vias, taps, pins, labels |
| `qs/frame.py` | the slice frame and its vertical budget, derived from the rules |
| `qs/cells/` | the cell list (`__init__.py`), the slice cell builder (`slice.py`), the SABL template (`sabl.py`) and one description per cell |
| `cdl/` | hand-written schematics (device sizes live here only) |
| `qs/views/` | GDS, LEF, Liberty, Verilog writers; `lef/`, `lib/`, `verilog/` hold the committed views |
| `qs/signoff/` | kit DRC and LVS, Magic extraction, ngspice benches, damaged copies |
| `tests/` | one test file per sign-off step, in CI order |
| `reports/` | short reports written by the benches |

A new cell is a description module in `qs/cells/` (an SABL gate: its DPDN
chain and input wiring on the template), a CDL file and a line in the cell
list; every check picks it up.
