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
prints UNMET.md and the sign-off summary (cell x step). Without the kit every
kit-bound test reports `nokit`; in CI (`CI=true`) that is a failure. Every
package the mission names is served here; no substitute was needed.

## Cells

<!-- cell-table -->
| cell | form | W x H (um) | area (um2) | E/cycle at 1.2 V, mean [min..max] (fJ) | NED | memory effect (mV) |
|---|---|---|---|---|---|---|
| qs_and2_sabl_1 | plain | 6.72 x 7.56 | 50.8 | 46.2 [45.0..47.0] | 0.044 | 189 |
<!-- /cell-table -->

Energy: supply energy of one clock period (evaluation and the precharge after
it) on the Magic-extracted netlist, over all 16 (previous, current) input
pairs; NED = (Emax - Emin) / Emax. Full table: reports/memory_effect.md.

## The slice

- 7.56 um high (18 tracks of 0.42 um), width a whole number of 0.48 um sites
  (LEF SITE `qs_slice`, lef/qs_slice_site.lef).
- VSS and VDD on Metal1 along the bottom and top edge, each with its own ptap /
  ntap on every site; rows abut mirrored about X (VDD meets VDD).
- Clock (precharge) as a vertical Metal2 pin on the first site column.
- Dual-rail data pins on Metal3, centred on the 0.42 um tracks.
- Inner DPDN nodes are labelled `n1`, `n2` and keep their names through LVS
  and extraction.

## Timing views

`lib/quiet_slice_typ_1p20V_25C.lib` and `lib/quiet_slice_slow_1p08V_125C.lib`
are characterised from the extracted netlist (5 slews x 5 loads, the kit's
axes). To STA an SABL gate is combinational: CLK carries no `clock`
attribute, so a path from a flip-flop runs through it. CLK -> Y / Y_N are
positive-unate arcs (rise = evaluation with the rails waiting, fall =
precharge); each data rail -> the outputs it can raise is a positive-unate
rise arc (the rail arriving last, as in a cascaded SABL chain; only in the
states whose DPDN waits for that rail). Every measured edge follows a full
cycle of every input state and each table entry is the worst over the states
before it; the transient step is refined on the edges (a re-run of the
lightest point with ten times finer steps agrees within 2 %, a test). Details
at the top of `qs/views/liberty.py`. `verilog/` models take their `specify`
delays from the typical file. Parallel ngspice runs: `QS_WORKERS` (default:
one per core).

## How a cell is made

rules -> cells -> views -> sign-off -> reports:

| folder | what |
|---|---|
| `qs/rules.py` | the one rule table (kit values, kit names such as `M1_b`), layer map, slice grid |
| `qs/draw.py` | drawing primitives: MOS chains, contacts, vias, taps, pins, labels |
| `qs/frame.py` | the slice frame and its vertical budget, derived from the rules |
| `qs/route.py` | grid router for the inside of a cell (Metal1 columns, Metal2 tracks) |
| `qs/cells/` | the cell list (`__init__.py`) and one placement description per cell |
| `cdl/` | hand-written schematics (device sizes live here only) |
| `qs/views/` | GDS, LEF, Liberty, Verilog writers; `lef/`, `lib/`, `verilog/` hold the committed views |
| `qs/signoff/` | kit DRC and LVS, Magic extraction, ngspice benches, damaged copies |
| `tests/` | one test file per sign-off step, in CI order |
| `reports/` | short reports written by the benches |

A new cell is a generator module in `qs/cells/`, a CDL file and a line in the cell list.
