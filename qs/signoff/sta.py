"""OpenSTA check of the Liberty views: the libraries read cleanly, and a path
from a kit flip-flop through each cell into a capture flip-flop is timed.

Bench per cell and corner (written under build/sta/): one sg13g2_dfrbp_1 per
input pair drives the true rail from Q and the false rail from Q_N; CLK is the
clock port; each output goes into its own capture flip-flop. Flip-flop outputs
do not return to zero in precharge as SABL rails do: that does not matter to
STA, which only needs the arcs.

    python3 -m qs.signoff.sta      # prints the reports
"""
import re
import subprocess
from pathlib import Path

from qs import paths
from qs.cells import CELLS, NAMES
from qs.signoff import spice
from qs.views import liberty

FF = "sg13g2_dfrbp_1"
PERIOD = 10.0       # ns: long enough that the report shows a positive slack
DUT = "u_dut"


def kit_lib(corner):
    return paths.STDCELL / "lib" / f"sg13g2_stdcell_{spice.CORNERS[corner]['name']}.lib"


def run(tcl, run_dir, name):
    """Run OpenSTA on a Tcl script; returns its whole output."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / f"{name}.tcl").write_text(tcl + "exit\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", f"{name}.tcl"], cwd=run_dir,
                       capture_output=True, text=True)
    out = p.stdout + p.stderr
    (run_dir / f"{name}.log").write_text(out)
    if p.returncode:
        raise RuntimeError(f"sta failed, see {run_dir / name}.log")
    return out


def warnings(text):
    return [ln for ln in text.splitlines() if re.search(r"warning|error", ln, re.I)]


def read_libs(lib_dir=None):
    """Output of OpenSTA reading every corner's library of ours."""
    tcl = "".join(f"read_liberty {liberty.lib_path(c, lib_dir)}\n" for c in spice.CORNERS)
    return run(tcl, Path(lib_dir) if lib_dir else paths.build("sta"), "read_libs")


def netlist(cell):
    c = CELLS[cell]
    rails = [r for pair in c["inputs"] for r in pair]
    outs = c["outputs"]
    ins = [f"d_{t}" for t, _ in c["inputs"]]
    qs = [f"q_{o}" for o in outs]
    s = [f"module top ({', '.join(['clk', 'rst_n', *ins, *qs])});",
         f"  input {', '.join(['clk', 'rst_n', *ins])};",
         f"  output {', '.join(qs)};",
         f"  wire {', '.join(rails + list(outs))};"]
    for t, f in c["inputs"]:
        s.append(f"  {FF} u_ff_{t} (.CLK(clk), .D(d_{t}), .RESET_B(rst_n), .Q({t}), .Q_N({f}));")
    pins = ", ".join(f".{p}({p})" for p in rails + list(outs)) + f", .{c['clock']}(clk)"
    s.append(f"  {cell} {DUT} ({pins});")
    for o in outs:
        s.append(f"  {FF} u_cap_{o} (.CLK(clk), .D({o}), .RESET_B(rst_n), .Q(q_{o}), .Q_N());")
    return "\n".join(s + ["endmodule", ""])


def time_path(cell, corner="typ", lib_dir=None, period=PERIOD):
    """Report of the worst max-delay path from the first input flip-flop through the cell
    (clock period `period` ns; other periods than PERIOD run in their own folder)."""
    run_dir = paths.build("sta", cell, corner) if period == PERIOD else \
        paths.build("sta", cell, corner, f"period_{period:.6f}")
    (run_dir / "top.v").write_text(netlist(cell))
    first = CELLS[cell]["inputs"][0][0]
    out = CELLS[cell]["outputs"][0]
    tcl = (f"read_liberty {kit_lib(corner)}\n"
           f"read_liberty {liberty.lib_path(corner, lib_dir)}\n"
           "read_verilog top.v\nlink_design top\n"
           f"create_clock -name clk -period {period:.6f} [get_ports clk]\n"
           "set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]\n"
           "set_output_delay 0 -clock clk [all_outputs]\n"
           f"report_checks -path_delay max -from [get_cells u_ff_{first}] "
           f"-through [get_pins {DUT}/{out}] -fields {{slew cap input_pins}} -digits 4\n")
    return run(tcl, run_dir, "path")


# report_checks ends each path with "<slack> slack (MET|VIOLATED)".
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)


def slacks(report):
    """[(printed slack text, slack in ns, OpenSTA's word)] of every path in a report_checks report."""
    return [(text, float(text), word) for text, word in SLACK.findall(report)]


def slack_met(report):
    """The slack verdict of a report_checks report: True when every path's slack is >= 0.

    The number decides, the word must agree: a path passes when its printed
    slack is >= 0 (slack 0.000 passes, as OpenSTA calls slack >= 0 MET: the
    data arrives exactly at the required time), it has
    no minus sign, and OpenSTA says MET. So -0.001 fails, 0.000 and +0.001
    pass; "0.0000 slack (VIOLATED)" fails: OpenSTA computes the slack at full
    precision and prints it so when it is below zero by less than the
    printed digits (seen with a 0.02 ps violation at -digits 4). A report
    without a slack raises ValueError."""
    found = slacks(report)
    if not found:
        raise ValueError("no slack in the report (no path timed?)")
    return all(value >= 0 and not text.startswith("-") and word == "MET"
               for text, value, word in found)


def main():
    print(read_libs())
    for cell in NAMES:
        for corner in spice.CORNERS:
            print(time_path(cell, corner))


if __name__ == "__main__":
    main()
