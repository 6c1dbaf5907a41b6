"""OpenSTA check of the Liberty views: the libraries read cleanly, a path through each
gate is timed, and a block of our cells alone times as the SABL discipline says.

Gate bench per cell and corner (written under build/sta/<cell>/): one kit
sg13g2_dfrbp_1 per input pair drives the true rail from Q and the false rail
from Q_N; CLK is the clock port; each output goes into its own capture kit
flip-flop. Kit flip-flop outputs do not return to zero in precharge as SABL
rails do: that does not matter here, the path only needs the rail arcs.

Block bench per corner (build/sta/block/<corner>/): our flip-flop -> BLOCK_GATES
in series (the first input pair of each gate from the stage before, the other
pairs from ports without input delay, which start no path) -> our flip-flop,
one clock CLK on port clk (block.sdc). What OpenSTA does with the gates' edge
arcs (qs.views.liberty.timing_groups):
  * setup at the capturing flip-flop's D / D_N against the CLK fall of the same
    cycle; the worst path starts at the launching flip-flop (Q rises after the
    CLK rise) and runs through the gates' rail arcs;
  * hold against the same CLK fall; the worst path starts at the last gate,
    which OpenSTA calls a "falling edge-triggered flip-flop": its precharge
    (CLK fall -> Y, Y_N fall) is what must come after the capture;
  * the clock network (sta::is_clock, the pins' `clocks` property: OpenSTA's
    clock network, traced from the clock source through every arc that is not
    a register's clock -> output arc) holds the instances' CLK pins only. With
    combinational CLK -> Y arcs it would hold every gate output and the
    capturing flip-flop's D.

    python3 -m qs.signoff.sta      # prints the reports
"""
import re
import subprocess
from pathlib import Path

from qs import paths
from qs.cells import CELLS, FLOPS, GATES
from qs.signoff import spice
from qs.views import liberty

FF = "sg13g2_dfrbp_1"
PERIOD = 10.0       # ns: long enough that the report shows a positive slack
DUT = "u_dut"
FLOP = FLOPS[0]                                   # qs_saffr_1
BLOCK_GATES = ("qs_and2_sabl_1", "qs_xor2_sabl_1")
LAUNCH, CAPTURE = "u_launch", "u_capture"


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


# ---- the block: our flip-flop -> BLOCK_GATES -> our flip-flop --------------------------------
def block_instances():
    """[(instance, cell, {pin: net})] of the block, launching flip-flop first, capturing
    flip-flop last; and the input ports other than clk and rst_n."""
    res, ports = [], []

    def stage(name, cell, feed):
        c = CELLS[cell]
        conn = {c["clock"]: "clk", **({c["reset"]: "rst_n"} if c.get("reset") else {})}
        for k, (t, f) in enumerate(c["inputs"]):
            if k == 0 and feed:
                conn[t], conn[f] = feed
            else:
                conn[t], conn[f] = f"{name}_{t}", f"{name}_{f}"
                ports.extend((conn[t], conn[f]))
        conn.update({o: f"{name}_{o}" for o in c["outputs"]})
        res.append((name, cell, conn))
        return tuple(conn[o] for o in c["outputs"])

    prev = stage(LAUNCH, FLOP, None)
    for k, cell in enumerate(BLOCK_GATES, 1):
        prev = stage(f"u_g{k}", cell, prev)
    stage(CAPTURE, FLOP, prev)
    return res, ports


def block_netlist():
    insts, ports = block_instances()
    outs = [insts[-1][2][o] for o in CELLS[FLOP]["outputs"]]       # the capturing flip-flop's Q, Q_N
    inputs = ["clk", "rst_n", *ports]
    nets = sorted({n for _, _, conn in insts for n in conn.values()} - set(inputs) - set(outs))
    s = [f"module block ({', '.join(inputs + outs)});",
         f"  input {', '.join(inputs)};",
         f"  output {', '.join(outs)};",
         f"  wire {', '.join(nets)};"]
    for name, cell, conn in insts:
        s.append(f"  {cell} {name} ({', '.join(f'.{p}({n})' for p, n in conn.items())});")
    return "\n".join(s + ["endmodule", ""])


def block_sdc(period=PERIOD, hold_uncertainty=0.0):
    """The block's constraints: the clock CLK, a hold uncertainty for the just-past cases."""
    return (f"create_clock -name CLK -period {period:.6f} [get_ports clk]\n"
            + (f"set_clock_uncertainty -hold {hold_uncertainty:.6f} [get_clocks CLK]\n"
               if hold_uncertainty else ""))


# The block run prints each part after a marker line.
PARTS = ("max", "min", "clock network")


def time_block(corner="typ", lib_dir=None, period=PERIOD, hold_uncertainty=0.0):
    """{part: OpenSTA output} of the block at one corner: "read" (reading the library and
    the design), "max" / "min" (report_checks at the capturing flip-flop's data pins),
    "clock network" (every pin OpenSTA counts in a clock network, one per line).
    Another library folder, period or hold uncertainty runs in its own folder."""
    variant = "base" if (period, hold_uncertainty) == (PERIOD, 0.0) else \
        f"period_{period:.6f}_hold_{hold_uncertainty:.6f}"
    run_dir = paths.build("sta", "block", corner, f"{Path(lib_dir).name}_{variant}" if lib_dir else variant)
    (run_dir / "block.v").write_text(block_netlist())
    (run_dir / "block.sdc").write_text(block_sdc(period, hold_uncertainty))
    d = [f"{CAPTURE}/{p}" for p in CELLS[FLOP]["inputs"][0]]
    check = (f"-to [get_pins {{{' '.join(d)}}}] -group_path_count {len(d)} "
             "-format full_clock_expanded -fields {slew cap input_pins} -digits 4\n")
    tcl = (f"read_liberty {liberty.lib_path(corner, lib_dir)}\n"
           "read_verilog block.v\nlink_design block\nread_sdc block.sdc\n"
           f'puts "== max"\nreport_checks -path_delay max {check}'
           f'puts "== min"\nreport_checks -path_delay min {check}'
           'puts "== clock network"\n'
           "foreach pin [get_pins -hierarchical *] {\n"
           "  if {[sta::is_clock $pin] || [llength [get_property $pin clocks]]} "
           "{ puts [get_full_name $pin] }\n}\n")
    out = run(tcl, run_dir, "block")
    pieces = re.split(rf"^== ({'|'.join(PARTS)})$", out, flags=re.M)
    return dict(read=pieces[0], **dict(zip(pieces[1::2], pieces[2::2])))


def clock_pins():
    """Every instance's clock pin in the block: what its clock network must hold, and no more."""
    return sorted(f"{name}/{CELLS[cell]['clock']}" for name, cell, _ in block_instances()[0])


def clock_network(parts):
    """The pins OpenSTA counts in a clock network, from a time_block result."""
    return sorted(parts["clock network"].split())


# One path of a report_checks -format full_clock_expanded report.
PATH_HEAD = re.compile(r"^Startpoint: (\S+) \((.*)\)\n^Endpoint: (\S+) \((.*)\)\n(?:.*\n)*?^Path Type: (max|min)",
                       re.M)


def checked_paths(report):
    """[dict(start, start_kind, end, end_kind, type, pin, data_edge, edges, check, slack, text)]:
    each path of a report_checks report. pin: the endpoint's data pin; data_edge: "rise" or
    "fall" at that pin; edges: [(clock, "rise"|"fall")] of the launch and capture clock;
    check: "setup" or "hold" (OpenSTA's library check line)."""
    heads = list(PATH_HEAD.finditer(report))
    res = []
    for k, m in enumerate(heads):
        text = report[m.start():heads[k + 1].start() if k + 1 < len(heads) else len(report)]
        arrival = text.split("data arrival time")[0]
        last = re.findall(r" ([\^v]) (\S+) \(", arrival)[-1]           # the data pin, its edge
        check = re.search(r"library (setup|hold) time", text)
        res.append(dict(start=m.group(1), start_kind=m.group(2), end=m.group(3), end_kind=m.group(4),
                        type=m.group(5), pin=last[1], data_edge="rise" if last[0] == "^" else "fall",
                        edges=re.findall(r"clock (\S+) \((rise|fall) edge\)", text),
                        check=check.group(1) if check else None, slack=slacks(text), text=text))
    return res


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
    for cell in GATES:
        for corner in spice.CORNERS:
            print(time_path(cell, corner))
    for corner in spice.CORNERS:
        for part, text in time_block(corner).items():
            print(f"== block {corner}: {part}\n{text}")


if __name__ == "__main__":
    main()
