"""Control power bench."""

# The control power is what the VDD pin draws at code 128 and N_ch = 16, over ten whole cycles. It is taken in two
# runs, because in one run the controller's kit cells would be evaluated at every Newton iteration that the analog
# blocks force, which made the whole-charger run cost 40 minutes of CPU.
#
# Deck A runs the whole charger from benches/ctrlpower.sp with the controller co-simulated. Co-simulated logic draws
# no supply current, so deck A's VDD power is everything but the controller's cells: the analog blocks and every
# kit buffer around the controller. Deck B runs the synthesised controller alone on its own measured supply, driven
# by the charger's own input cells from the same CLK and PD sources, with the segment request that deck A saw, and
# with every output loaded by the kit buffer that the charger puts on it. The controller's cells then draw the same
# current as in the charger, because their inputs switch at the same times and their loads are the same cells, and
# nothing they draw depends on the analog blocks. The row's figure is the sum of the two parts.
#
# The input cells in deck B are repeated without the controller behind them, on a supply of their own. The
# difference of the two copies' supplies is the charge that the input cells put into the controller's pins, which
# deck A can't see because the co-simulation's bridges take no current.

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from .waves import WaveError, column, crossings, parse_figures, read_table, require

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "ctrlpower.sp"
CHARGER = ROOT / "spice" / "charger.sp"
BOARD = ROOT / "benches" / "board.sp"

# Controller pins inside the charger
INPUTS = ["clk_c", "pd_b", *(f"nch_c{bit}" for bit in range(7)), "req_c"]
OUTPUTS = [*(f"sel_c{bit}" for bit in range(8)), "drven_c", "segen_c", "seghold_c", "done_c", "par_c", "run_c",
           "slow_c"]

# The charger's kit cells that drive the controller's inputs (the segment request comes from deck A instead)
INPUT_CELLS = ["xbpd", "xgclk", "xbclkc", *(f"xbn{bit}" for bit in range(7))]
INPUT_PORTS = ["CLK", "PD", *(f"NCH{bit}" for bit in range(7))]
CHARGER_PORTS = ["PVDD", "PVSS", "VDD", "VSS", "CLK", "VREF", "PD", *(f"NCH{bit}" for bit in range(7)), "SW", "DONE",
                 "SEG"]

# The clock monitor holds its output high while CLK runs, so the driver enable's gate sees it tied high.
TIES = {"clk_ok": "VDD"}

# The co-simulation's outputs cross half the supply 1.8 ns after the clock edge (sampling bridge, Icarus and the 1 ns
# output ramp), the gate level's 0.6 ns after it (0.2 ns that the controller's clock pins add to the input buffer and
# 0.4 ns from clock to output), so gate-level edges lead by about 1.2 ns at tt. 5 ns allows the slow corner's
# doubled cell delays and is a hundred times shorter than the half period, so an edge in another cycle is caught.
TOLERANCE_S = 5e-9



def logical_lines(text):
    """Lines of a SPICE file with every continuation joined to the line above."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def kit_cells(names, kit_text):
    """Text of the kit's subcircuits named in names and of every cell they use in turn."""
    blocks = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\b.*?^\.ends\b[^\n]*", kit_text):
        blocks[match[1].lower()] = match[0]
    wanted, done = sorted(name.lower() for name in names), []
    while wanted:
        name = wanted.pop()
        if name in done:
            continue
        if name not in blocks:
            raise WaveError(f"the kit has no cell {name}")
        done.append(name)
        body = blocks[name].split("\n", 1)[1]
        wanted += [inner.lower() for inner in re.findall(r"\bsky130_fd_sc_hd__\w+", body)]
    return "\n\n".join(blocks[name] for name in sorted(done)) + "\n"


def cell_names(text):
    """Kit cells instantiated in a netlist."""
    names = set()
    for line in logical_lines(text):
        words = line.split()
        if words and words[0][0] in "xX" and words[-1].startswith("sky130_fd_sc_hd__"):
            names.add(words[-1])
    return names


def instances(text):
    """{instance name: line} of the top-level instances in a subcircuit file."""
    found = {}
    for line in logical_lines(text):
        words = line.split()
        if words and words[0][0] in "xX":
            found[words[0].lower()] = line
    return found


def without_includes(text):
    return "\n".join(line for line in text.split("\n") if not line.lower().startswith(".include")) + "\n"


def pwl_points(time, values, resolution):
    """(time, value) points whose straight lines stay within resolution of the waveform (Douglas-Peucker).

    Every point of a PWL source is a breakpoint of the transient, so the ringing that deck A's request shows in its
    first nanoseconds would otherwise force hundreds of steps on the gate-level run.
    """
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if len(time) < 2:
        raise WaveError("a PWL source needs two points or more")
    keep = np.zeros(len(time), dtype=bool)
    keep[0] = keep[-1] = True
    spans = [(0, len(time) - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inside = slice(first + 1, last)
        line = np.interp(time[inside], [time[first], time[last]], [values[first], values[last]])
        error = np.abs(values[inside] - line)
        worst = int(np.argmax(error))
        if error[worst] > resolution:
            middle = first + 1 + worst
            keep[middle] = True
            spans += [(first, middle), (middle, last)]
    return list(zip(time[keep], values[keep]))


def match_edges(reference, candidate, tolerance):
    """Mismatches between two sorted lists of edge times of one direction.

    Edges within tolerance are paired in order. Unpaired edges between the same two pairs are paired in order as
    moved edges; what is left is missing from, or extra in, the candidate. Returns (kind, reference time, candidate
    time) with None for the side that has no edge.
    """
    reference, candidate = list(reference), list(candidate)
    pairs, i, j = [], 0, 0
    while i < len(reference) and j < len(candidate):
        if abs(candidate[j] - reference[i]) <= tolerance:
            pairs.append((i, j))
            i, j = i + 1, j + 1
        elif reference[i] < candidate[j]:
            i += 1
        else:
            j += 1

    # pair what is left inside each gap between paired edges
    bounds = [(-1, -1), *pairs, (len(reference), len(candidate))]
    found = []
    for (i0, j0), (i1, j1) in zip(bounds, bounds[1:]):
        left, right = reference[i0 + 1:i1], candidate[j0 + 1:j1]
        for a, b in zip(left, right):
            found.append(("moved", a, b))
        for a in left[len(right):]:
            found.append(("missing", a, None))
        for b in right[len(left):]:
            found.append(("extra", None, b))
    return found


def edges(table, name, level, start):
    time, values = column(table, "time"), column(table, name)
    return {"rising": [t for t in crossings(time, values, level, True) if t >= start],
            "falling": [t for t in crossings(time, values, level, False) if t >= start]}


def compare(reference, candidate, names, level, start, tolerance):
    """Mismatched edges of every signal in names, and the offsets of the edges that pair within tolerance."""
    found, offsets = [], []
    for name in names:
        time_a, time_b = column(reference, "time"), column(candidate, "time")
        if start < max(time_a[0], time_b[0]) or start > min(time_a[-1], time_b[-1]):
            raise WaveError("the comparison's start lies outside a run")
        level_a = np.interp(start, time_a, column(reference, name)) > level
        level_b = np.interp(start, time_b, column(candidate, name)) > level
        if level_a != level_b:
            found.append((name, "level", start, start))
        edges_a, edges_b = edges(reference, name, level, start), edges(candidate, name, level, start)
        for direction in ("rising", "falling"):
            for kind, a, b in match_edges(edges_a[direction], edges_b[direction], tolerance):
                found.append((name, f"{direction} {kind}", a, b))
            for a in edges_a[direction]:
                near = [abs(b - a) for b in edges_b[direction] if abs(b - a) <= tolerance]
                if near:
                    offsets.append(min(near))
    return found, offsets


def describe(mismatch):
    name, kind, a, b = mismatch
    if kind == "level":
        return f"{name}: the level at {a * 1e6:.3f} us differs"
    parts = [f"{name}: {kind}"]
    if a is not None:
        parts.append(f"RTL at {a * 1e6:.4f} us")
    if b is not None:
        parts.append(f"gate level at {b * 1e6:.4f} us")
    if a is not None and b is not None:
        parts.append(f"({(b - a) * 1e9:+.1f} ns)")
    return " ".join(parts)


def run_deck(path, log, bench="ctrlpower"):
    """Run one deck in its folder; returns its log text and CPU seconds. Any ngspice error fails."""
    print(f"{bench}: running {path.name}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = result.stdout + result.stderr
    log.write_text(text)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{bench}: {path.name} took {seconds:.0f} s of CPU", flush=True)
    if result.returncode != 0:
        raise WaveError(f"{path.name} ended with {result.returncode}, see {log}")
    problem = first_problem(text)
    if problem:
        raise WaveError(f"{path.name}: {problem} (see {log})")
    return text, seconds


def first_problem(text):
    """The first line of an ngspice log that reports an error, a failed measure or a stalled transient."""
    for line in text.split("\n"):
        if re.search(r"(?i)\berror\b|failed|timestep too small", line):
            return line.strip()
    return None


def deck_a(template, header, netlist, kit, charger, cosim):
    """The template with the corner's models, the blocks, the kit cells and the co-simulated controller."""
    lines = []
    for line in template.split("\n"):
        words = line.split()
        lowered = line.lower()
        if lowered.startswith(".lib"):
            lines.append(f".include {header}")
        elif lowered.startswith(".param vdd"):
            continue
        elif lowered.startswith(".include") and words[1].endswith("charger.sp"):
            lines += [f".include {netlist}", f".include {kit}", f".include {charger}"]
        elif lowered.startswith(".include") and "controller_cosim" in words[1]:
            lines.append(f".include {cosim}")
        elif lowered.startswith(".include"):
            lines.append(f".include {(TEMPLATE.parent / words[1]).resolve()}")
        else:
            lines.append(line)
    return "\n".join(lines)


def deck_b(header, kit, gate_level, charger_text, template, board, request, step, stop, start, end, trtol=1):
    """The synthesised controller alone, driven and loaded by the charger's own kit cells."""
    cells = instances(charger_text)
    missing = [name for name in INPUT_CELLS + ["xctrl"] if name not in cells]
    if missing:
        raise WaveError(f"spice/charger.sp has no instance {missing[0]}")
    loads = [line for name, line in cells.items()
             if line.split()[-1].startswith("sky130_fd_sc_hd__") and set(line.split()[1:-1]) & set(OUTPUTS)]
    if not loads:
        raise WaveError("spice/charger.sp puts no kit cell on the controller's outputs")
    tied = []
    for line in loads:
        words = line.split()
        tied.append(" ".join([words[0]] + [TIES.get(word, word) for word in words[1:]]))

    # the template's sources for PD and N_ch, and the charger's pins they reach
    sources = [line for line in template.split("\n") if line.split()[:1] and line.split()[0].lower() in
               ("vpd", "rpd", "rlow", "rn4")]
    dut = [line.split() for line in template.split("\n") if line.lower().startswith("xdut ")]
    if len(sources) != 4 or len(dut) != 1 or len(dut[0]) != len(CHARGER_PORTS) + 2:
        raise WaveError("benches/ctrlpower.sp does not hold the PD and N_ch sources and one xdut line")
    pins = dict(zip(CHARGER_PORTS, dut[0][1:-1]))
    clock = [line for line in board.split("\n") if line.split()[:1] and line.split()[0].lower() in ("vclock", "rclock")]
    if len(clock) != 2:
        raise WaveError("benches/board.sp has no vclock and rclock")

    controller = cells["xctrl"].split()
    controller = [controller[0], "vdd_logic", "0", *controller[3:]]
    inputs = " ".join(pins[port] for port in INPUT_PORTS)
    driven = " ".join(["pd_b", "clk_c", *(f"nch_c{bit}" for bit in range(7))])
    spare = " ".join(["spare_pd_b", "spare_clk_c", *(f"spare_nch_c{bit}" for bit in range(7))])
    points = " ".join(f"{t:.6e} {v:.6f}" for t, v in request)

    return "\n".join([
        "* Control power, the synthesised controller alone",
        f".include {header}",
        f".include {kit}",
        f".include {gate_level}",
        "",
        "* the controller's supply, the input cells' two supplies and one for the rest",
        "vlogic logic_supply 0 {vdd}",
        "vilogic logic_supply vdd_logic 0",
        "vinputs inputs_supply 0 {vdd}",
        "viinputs inputs_supply vdd_inputs 0",
        "vspare spare_supply 0 {vdd}",
        "vispare spare_supply vdd_spare 0",
        "vsupply vdd 0 {vdd}",
        "",
        "* clock, power-down and N_ch as in the charger bench",
        *clock,
        *sources,
        "",
        "* the charger's input cells, in front of the controller and again with nothing behind them",
        ".subckt inputs VDD VSS " + " ".join(INPUT_PORTS) + " pd_b clk_c " + " ".join(f"nch_c{bit}" for bit in range(7)),
        *(cells[name] for name in INPUT_CELLS),
        ".ends inputs",
        f"xinputs vdd_inputs 0 {inputs} {driven} inputs",
        f"xspare vdd_spare 0 {inputs} {spare} inputs",
        "",
        "* segment request as deck A saw it",
        f"vrequest req_c 0 pwl({points})",
        "",
        " ".join(controller),
        "",
        "* the charger's cells on the controller's outputs",
        ".subckt loads VDD VSS pd_b " + " ".join(OUTPUTS),
        *tied,
        ".ends loads",
        "xloads vdd 0 pd_b " + " ".join(OUTPUTS) + " loads",
        "",
        ".control",
        "set num_threads=1",
        "* At the default truncation tolerance the kit flip-flops' outputs move before their clock crosses half the",
        "* supply, and a register can take its neighbour's new state at the same edge (the release synchroniser",
        "* passes in one cycle at a 2 ns step, the wake counter jumps from 0 to 3 at a 20 ns step). The netlist has no",
        "* such race in a logic simulation of the kit's models, so the gate-level run is integrated at trtol = 1.",
        f"option trtol={trtol:g}",
        "save v(vdd_logic) i(vilogic) v(vdd_inputs) i(viinputs) v(vdd_spare) i(vispare) "
        + " ".join(f"v({name})" for name in INPUTS + OUTPUTS),
        f"tran 1n {stop:g} 0 {step:g}",
        "let logic = v(vdd_logic)*i(vilogic)",
        "let pins = v(vdd_inputs)*i(viinputs) - v(vdd_spare)*i(vispare)",
        f"meas tran logic_w avg logic from={start:g} to={end:g}",
        f"meas tran pins_w avg pins from={start:g} to={end:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata ctrlpower_gl.txt " + " ".join(f"v({name})" for name in INPUTS + OUTPUTS),
        ".endc",
        ".end",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m divrise.ctrlpower")
    # Between clock edges the controller draws leakage alone, so a 50 ns step gives the window power of a 2 ns step
    # to within 0.12 % (1.813 against 1.811 uW at tt) in a third of the CPU time.
    parser.add_argument("--step", type=float, default=50e-9, help="maximum step of the gate-level run, s")
    parser.add_argument("--start", type=float, default=8.5e-6, help="start of the power window, s")
    parser.add_argument("--end", type=float, default=18.5e-6, help="end of the power window, s")
    parser.add_argument("--stop", type=float, default=19e-6, help="end of both runs, s")
    parser.add_argument("--compare-from", type=float, default=0.5e-6, help="first time of the edge comparison, s")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_S, help="largest edge offset that matches, s")
    arguments = parser.parse_args(argv)

    try:
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "PDK_ROOT"):
            if not os.environ.get(name):
                raise WaveError(f"{name} is not set; the bench runs under signoff")
        work = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        kit_path = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

        # take the build of the template's start code
        template = TEMPLATE.read_text()
        found = re.search(r"controller_cosim_(\d+)\.sp", template)
        if not found:
            raise WaveError("benches/ctrlpower.sp includes no build/controller_cosim_<code>.sp")
        code = found[1]
        cosim_path, gate_level = ROOT / "build" / f"controller_cosim_{code}.sp", ROOT / "build" / f"controller_gl_{code}.sp"
        for path in (cosim_path, gate_level, ROOT / "build" / f"controller_cosim_{code}", kit_path):
            if not path.is_file():
                raise WaveError(f"{path} is missing (make rtl gatelevel)")
        print(f"ctrlpower: start code {code}, VDD = {vdd} V, gate-level step {arguments.step * 1e9:g} ns", flush=True)

        # write the kit cells that both decks use, and the charger without its includes
        charger_text = CHARGER.read_text()
        gate_text = gate_level.read_text()
        kit = work / "ctrlpower_kit.spice"
        kit.write_text(kit_cells(cell_names(charger_text) | cell_names(gate_text), kit_path.read_text()))
        charger = work / "ctrlpower_charger.sp"
        charger.write_text(without_includes(charger_text))
        cosim = work / f"controller_cosim_{code}.sp"
        cosim.write_text(cosim_path.read_text().replace("$ROOT", str(ROOT)))

        # Both decks read the signoff's ngspice settings from here; the compatibility mode must be set before the
        # netlist is read, so it can't go in the decks' control blocks.
        (work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                         "set ngbehavior=hsa\n")

        # run the charger with the controller co-simulated
        deck = work / "ctrlpower_rtl.sp"
        deck.write_text(deck_a(template, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], kit, charger, cosim))
        text, seconds_a = run_deck(deck, work / "ctrlpower_rtl.log")
        analog, stage = require(parse_figures(text), ["analog_w", "pstage_w"], deck.name)
        rtl = read_table(work / "ctrlpower_rtl.txt")

        # run the gate-level controller alone, with deck A's segment request
        request = pwl_points(column(rtl, "time"), column(rtl, "req_c"), 0.02 * vdd)
        deck = work / "ctrlpower_gl.sp"
        deck.write_text(deck_b(os.environ["SIGNOFF_HEADER"], kit, gate_level, charger_text, template, BOARD.read_text(),
                               request, arguments.step, arguments.stop, arguments.start, arguments.end))
        text, seconds_b = run_deck(deck, work / "ctrlpower_gl.log")
        logic, pins = require(parse_figures(text), ["logic_w", "pins_w"], deck.name)
        gate = read_table(work / "ctrlpower_gl.txt")

        # compare the gate level's edges with the co-simulation's
        drive, _ = compare(rtl, gate, INPUTS, vdd / 2, arguments.compare_from, arguments.tolerance)
        if drive:
            raise WaveError("the gate-level run is not driven as deck A: " + describe(drive[0]))
        mismatches, offsets = compare(rtl, gate, OUTPUTS, vdd / 2, arguments.compare_from, arguments.tolerance)
    except (WaveError, OSError, ValueError) as error:
        print(f"Error: {error}")
        return 1

    for mismatch in mismatches:
        print(f"ctrlpower: mismatch {describe(mismatch)}")
    controller = logic + pins
    print(f"analog_uw = {analog * 1e6:.4f}")
    print(f"controller_uw = {controller * 1e6:.4f}")
    print(f"logic_cells_uw = {logic * 1e6:.4f}")
    print(f"input_pins_uw = {pins * 1e6:.4f}")
    print(f"stage_uw = {stage * 1e6:.2f}")
    print(f"p_uw = {(analog + controller) * 1e6:.4f}")
    print(f"gl_edge_mismatches = {len(mismatches)}")
    print(f"gl_edges_paired = {len(offsets)}")
    if offsets:
        print(f"gl_edge_offset_ns = {max(offsets) * 1e9:.3f}")
    print(f"cpu_s = {seconds_a + seconds_b:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
