"""Crossover bench over the whole VDD pin."""

# The crossover figure is the input power that the charger draws at PVDD and VDD together when the segment latch
# sets. It is taken in two runs, because the blocks that decide the crossover need a 40 us ramp of input power, and
# the DPWM, its ramp reference and the kit cells around the controller would double the cost of that run.
#
# Deck A is the held-block deck (benches/crossover*.sp): the stage, the sensor, the crossover comparator, the segment
# latch and the bias, with sources in place of the DPWM's pulses and the controller's enables. Its input power over
# the 10 us before the flip is the held part of the figure.
#
# Deck B runs every VDD load of the charger that deck A does not hold, at the same code, corner and sample, on a
# supply of its own: the DPWM, the ramp reference, the clock monitor and the kit cells around the controller, with
# sources in the controller's place that step PAR, RUN, SLOW and the driver enable. Two more parts are added to
# that supply's power. The bias's DPWM and ramp-reference outputs are open in deck A, so deck B reads their current
# through ammeters. The charger's input cells are repeated on two supplies, once in front of the left-out loads and
# once with nothing behind them, and the difference is the charge that the left-out clock and power-down pins take
# from them. The DPWM's output drives the stage's PWM buffers, as in the charger, on a supply that is not read.
#
# The controller's own cells are not simulated, so their VDD power is missing from the figure. The synthesised
# controller must be integrated at trtol = 1, it cost 236 to 291 s of CPU for 19 us in the control-power bench, and
# it needs about 7 us from the release to reach the held code's state, which is several times the 40 s that deck B
# is meant to cost. The control-power bench reads about 2 uW at tt for the controller's cells and its input pins.

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from .ctrlpower import OUTPUTS, cell_names, first_problem, kit_cells, logical_lines, run_deck
from .measure import crossover_power
from .waves import WaveError, parse_figures, read_table, require

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CHARGER = ROOT / "spice" / "charger.sp"
BOARD = BENCHES / "board.sp"
PERIOD_S = 1e-6

# The charger's input cells in front of both decks' loads, their inputs and their outputs
INPUT_CELLS = ["xbpd", "xbpda", "xgclk", "xbclka"]
INPUT_PINS = ["pd", "clk"]
INPUT_NETS = ["pd_b", "pd_a", "clk_g", "clk_a"]

# The ramp reference's bias line, shared by the DPWM and the ramp reference
RAMP_BIAS = "vbp"

# VBP at the ramp reference's lock, from hand runs of deck B at code 128. The replica is the whole array, so the lock
# does not depend on the code. From its preset the loop takes 15 to 20 us to lock at ss_hot and ff_hot and more than
# 20 us at ss_cold, and the left-out power moves by 0.2 to 0.3 uW a mV of VBP on the way (12 % in all at ff_hot). Deck
# B therefore holds VBP at its lock until the first check after RUN has passed, and the loop is free after that. Near
# the lock VBP moves by about a sixth of its distance from it at each check, so a window in which it moves by more
# than LOCK_DRIFT_V (about 6 mV from the lock, or 2 uW of power) fails. Two mismatch samples at ff_hot moved by 0.20
# and 0.35 mV.
RAMP_LOCK_V = {"tt": 0.5672, "ss_cold": 0.2768, "ss_hot": 0.4268, "ff_hot": 0.8557}
LOCK_DRIFT_V = 1e-3

# The pulse is read from the rising CLK edge to its end, so it holds the one-shot and the comparator's delay too. At
# the lock it ended 1.2 to 3.5 LSB after the code's width at code 128 (ff_hot and ss_hot), so 8 LSB leaves room for
# the samples and still catches a select line stuck at bit 4 or above.
WIDTH_LSB = 8

# Loads of the DPWM's output that deck A holds, run on the supply that deck B does not read
PWM_LOADS = ["xbpwm", "xbpwms", "cwpwm", "cwpwmn"]

# Nets that the left-out loads drive for deck A's blocks, for the pins or for the controller, left open here
DRIVEN = {"drv_en", "seg_en", "done", "seg", "clk_c", *(f"nch_c{bit}" for bit in range(7))}

# Controller steps after a release at 0.2 us, each 1 ns after a falling CLK edge. They come one cycle sooner than the
# controller's (PAR from 2 us, RUN at 3 us and the enable at 6 us), which the window does not see, because VBP is held
# until 4.25 us. SLOW rises at 5 us instead of the controller's 18 us, so that the window sees the pump's low gain, as
# the charger has it at the crossover. In a 30 us run at tt the VDD power moved by 0.03 % when SLOW rose.
RELEASE_S = 0.2e-6
PAR_S = 2.001e-6
RUN_S = 3.001e-6
SLOW_S = 5.001e-6
HOLD_S = 4.251e-6
ENABLE_S = 6.001e-6


def ramp_lock(corner):
    """VBP at the ramp reference's lock at a corner, V."""
    if corner not in RAMP_LOCK_V:
        raise WaveError(f"no lock of the ramp reference is known for corner {corner}")
    return RAMP_LOCK_V[corner]


def held_code(text):
    """The code that a crossover deck holds, from its .param lines."""
    found = re.findall(r"(?im)^\.param\b.*?\bcode\s*=\s*(\d+)", text)
    if len(found) != 1:
        raise WaveError("the deck must set code once on a .param line")
    code = int(found[0])
    if not 0 < code < 256:
        raise WaveError(f"code {code} is outside 1 to 255")
    return code


def held_deck(template, folder, header, netlist, kit):
    """The crossover deck with the corner's models and cells, its bench includes written out in place.

    The header sets vdd and vref for the corner, so the deck's own values of both are dropped.
    """
    lines, cells_done = [], False
    for line in template.split("\n"):
        words = line.split()
        lowered = line.lower()
        if lowered.startswith(".lib"):
            lines.append(f".include {header}")
        elif lowered.startswith(".include") and len(words) == 2:
            path = (folder / words[1]).resolve()
            if path.parent == ROOT / "spice":
                if not cells_done:
                    lines += [f".include {netlist}", f".include {kit}"]
                    cells_done = True
                continue
            if not path.is_file():
                raise WaveError(f"the deck includes {words[1]}, which is missing")
            inner = held_deck(path.read_text(), path.parent, header, netlist, kit)
            lines += [inner_line for inner_line in inner.split("\n") if inner_line.strip().lower() != ".end"]
        elif lowered.startswith(".param"):
            kept = re.sub(r"(?i)\s(vdd|vref)\s*=\s*\S+", "", line)
            if kept.split()[1:]:
                lines.append(kept)
        else:
            lines.append(line)
    return "\n".join(lines)


def charger_body(text):
    """Logical lines inside the charger subcircuit, and its port names."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines) if re.match(r"(?i)\.subckt\s+charger\b", line)]
    ends = [index for index, line in enumerate(lines) if re.match(r"(?i)\.ends\b", line)]
    if len(starts) != 1:
        raise WaveError("spice/charger.sp must hold one charger subcircuit")
    later = [index for index in ends if index > starts[0]]
    if not later:
        raise WaveError("the charger subcircuit has no .ends")
    ports = [word.lower() for word in lines[starts[0]].split()[2:]]
    return [line for line in lines[starts[0] + 1:later[0]] if line.strip() and not line.startswith("*")], ports


def element(line):
    """(name, nets, cell) of an instance or capacitor line, lower case; cell is None for a capacitor."""
    words = line.lower().split()
    if words[0].startswith("x"):
        return words[0], words[1:-1], words[-1]
    if words[0].startswith("c"):
        return words[0], words[1:3], None
    return None


def left_out(charger_text, held_text):
    """(lines, ports) of the charger's VDD loads that the held deck does not hold, the controller left out too.

    An instance counts as held when the held deck has one of the same name and cell, so the held deck's stand-in for
    the driver-enable gates does not hide the charger's gates. A capacitor counts as held by its name.
    """
    body, charger_ports = charger_body(charger_text)
    held = set()
    for line in logical_lines(held_text):
        if line.split() and not line.startswith("*"):
            found = element(line)
            if found:
                held.add((found[0], found[2]))
    kept, outside = [], set(charger_ports)
    for line in body:
        found = element(line)
        if not found:
            raise WaveError(f"spice/charger.sp: unexpected line in the charger: {line.strip()}")
        name, nets, cell = found
        if cell == "controller" or (name, cell) in held:
            outside.update(nets)
        else:
            kept.append(line)
    if not kept:
        raise WaveError("the held deck holds every load of the charger")
    inside = set()
    for line in kept:
        inside.update(element(line)[1])
    if RAMP_BIAS not in inside:
        raise WaveError(f"the left-out loads have no net {RAMP_BIAS}")
    ports = ["vdd", "vss"] + sorted(((inside & outside) | {RAMP_BIAS}) - {"vdd", "vss"})
    return kept, ports


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(8)]


def controller_sources(code):
    """Sources in place of the controller's outputs, at code held from the release."""
    bits = code_bits(code)
    lines = [f"vsel{bit} sel_c{bit} 0 {'{vdd}' if bits[bit] else 0}" for bit in range(8)]
    lines += [
        f"vpar par_c 0 pulse(0 {{vdd}} {PAR_S:g} 1n 1n 999n 2u)",
        f"vrun run_c 0 pwl(0 0 {RUN_S:g} 0 {RUN_S + 1e-9:g} {{vdd}})",
        f"vslow slow_c 0 pwl(0 0 {SLOW_S:g} 0 {SLOW_S + 1e-9:g} {{vdd}})",
        f"vdrven drven_c 0 pwl(0 0 {ENABLE_S:g} 0 {ENABLE_S + 1e-9:g} {{vdd}})",
        "vsegen segen_c 0 0",
        "vseghold seghold_c 0 0",
        "vdone done_c 0 0",
    ]
    return lines


def connection(port):
    """The deck's net for a port of the left-out loads. Nets that the loads drive for deck A's blocks, the pins or the
    controller get a net of their own that nothing else reads."""
    if port == "vdd":
        return "vdd_left"
    if port == "vss":
        return "0"
    if re.fullmatch(r"nch\d", port):
        return "0"
    if port in ("clk", "pd", "vref", "pwm", "ib_dp", "ib_ir", RAMP_BIAS, *INPUT_NETS, *OUTPUTS):
        return port
    if port in DRIVEN:
        return f"open_{port}"
    raise WaveError(f"the left-out loads reach the charger's net {port}, which deck B does not connect")


def leftout_deck(header, kit, netlist, charger_text, held_text, board, code, lock, step, start, end):
    """Every VDD load of the charger that the held deck leaves out, on a supply of its own."""
    body, _ = charger_body(charger_text)
    by_name = {element(line)[0]: line for line in body}
    missing = [name for name in INPUT_CELLS + PWM_LOADS + ["xbias"] if name not in by_name]
    if missing:
        raise WaveError(f"spice/charger.sp has no {missing[0]}")
    kept, ports = left_out(charger_text, held_text)
    nets = [connection(port) for port in ports]
    clock = [line for line in board.split("\n") if line.split()[:1] and line.split()[0].lower() in
             ("vclock", "rclock", "vreference", "rreference", "creference")]
    if len(clock) != 5:
        raise WaveError("benches/board.sp has no vclock, rclock, vreference, rreference and creference")
    if not ENABLE_S < start < end:
        raise WaveError("the power window must start after the drivers are enabled")
    bias = element(by_name["xbias"])[1]
    if len(bias) != 7:
        raise WaveError("the charger's bias instance does not have seven pins")
    spare = " ".join(f"spare_{net}" for net in INPUT_NETS)

    return "\n".join([
        f"* Crossover at code {code}, the charger's VDD loads that the held-block deck leaves out",
        f".include {header}",
        f".include {kit}",
        f".include {netlist}",
        "",
        "* supplies: the left-out loads, the input cells in front of them, a spare copy of those, the rest",
        "vleft left_supply 0 {vdd}",
        "vileft left_supply vdd_left 0",
        "vdrive drive_supply 0 {vdd}",
        "vidrive drive_supply vdd_drive 0",
        "vspare spare_supply 0 {vdd}",
        "vispare spare_supply vdd_spare 0",
        "vsupply vdd 0 {vdd}",
        "",
        "* clock and reference as on the bench board, power-down as in the held-block deck",
        *clock,
        f"vpd pd_source 0 pwl(0 {{vdd}} {RELEASE_S:g} {{vdd}} {RELEASE_S + 2e-9:g} 0)",
        "rpd pd_source pd 50",
        "",
        "* the charger's input cells, in front of the left-out loads and again with nothing behind them",
        ".subckt inputs VDD VSS " + " ".join(INPUT_PINS) + " " + " ".join(INPUT_NETS),
        *(by_name[name] for name in INPUT_CELLS),
        ".ends inputs",
        "xdrive vdd_drive 0 pd clk " + " ".join(INPUT_NETS) + " inputs",
        "xspare vdd_spare 0 pd clk " + spare + " inputs",
        "",
        "* bias, its DPWM and ramp-reference outputs read through ammeters",
        f"xbias vdd 0 pd ib_sns ib_xc bias_dp bias_ir {element(by_name['xbias'])[2]}",
        f"vidp bias_dp {bias[5]} 0",
        f"vidr bias_ir {bias[6]} 0",
        "",
        "* ramp reference held at its lock until the first check after RUN has passed",
        f"vlock lock_source 0 {lock:.5f}",
        f"vlockhold lock_hold 0 pwl(0 {{vdd}} {HOLD_S:g} {{vdd}} {HOLD_S + 1e-9:g} 0)",
        f"slock lock_source {RAMP_BIAS} lock_hold 0 lock_switch",
        ".model lock_switch sw vt={vdd/2} vh=0.05 ron=1 roff=1g",
        "",
        f"* controller outputs, code {code} held",
        *controller_sources(code),
        "",
        "* left-out loads of the charger",
        ".subckt leftout " + " ".join(ports),
        *kept,
        ".ends leftout",
        "xleft " + " ".join(nets) + " leftout",
        "",
        "* the stage's PWM buffers on the DPWM's output",
        ".subckt pwmloads VDD VSS pwm",
        *(by_name[name] for name in PWM_LOADS),
        ".ends pwmloads",
        "xpwm vdd 0 pwm pwmloads",
        "",
        "* Sparse, as in the held-block deck: KLU took 8 times the Newton iterations here.",
        ".options sparse method=gear",
        "",
        ".control",
        "set num_threads=1",
        f"save v(vdd) i(vileft) i(vidrive) i(vispare) i(vidp) i(vidr) v(pwm) v(clk) v({RAMP_BIAS})",
        f"tran 1n {end:g} 0 {step:g}",
        "let left = v(vdd)*i(vileft)",
        "let drive = v(vdd)*i(vidrive)",
        "let spare = v(vdd)*i(vispare)",
        "let outputs = v(vdd)*(i(vidp) + i(vidr))",
        f"meas tran left_w avg left from={start:g} to={end:g}",
        f"meas tran drive_w avg drive from={start:g} to={end:g}",
        f"meas tran spare_w avg spare from={start:g} to={end:g}",
        f"meas tran outputs_w avg outputs from={start:g} to={end:g}",
        "let half = v(vdd)[0]/2",
        f"meas tran width_s trig v(clk) val=$&half rise=1 td={start:g} targ v(pwm) val=$&half fall=1 td={start:g}",
        f"meas tran vbp_start_v find v({RAMP_BIAS}) at={start:g}",
        f"meas tran vbp_end_v find v({RAMP_BIAS}) at={end:g}",
        ".endc",
        ".end",
        "",
    ])


def held_figures(log_text, table, vdd, window):
    """(input power before the flip, flip time, held blocks' VDD power) of deck A, in W and s."""
    problem = first_problem(log_text)
    if problem:
        raise WaveError(f"deck A: {problem}")
    (vdd_power_uw,) = require(parse_figures(log_text), ["vdd_power_uw"], "deck A")
    power, flip = crossover_power(table, vdd / 2, window)
    return power, flip, vdd_power_uw * 1e-6


def leftout_figures(log_text, code):
    """({part: W} of deck B's VDD power with the sum of the parts as total, pulse width, VBP's move over the window).

    The input cells' share is the difference of their two copies. The DPWM's pulse must end within WIDTH_LSB of its
    code's width after the rising CLK edge, and VBP must stay within LOCK_DRIFT_V over the window, so that the loads
    run as they do at the held code.
    """
    problem = first_problem(log_text)
    if problem:
        raise WaveError(f"deck B: {problem}")
    left, drive, spare, outputs, width, vbp_start, vbp_end = require(
        parse_figures(log_text), ["left_w", "drive_w", "spare_w", "outputs_w", "width_s", "vbp_start_v", "vbp_end_v"],
        "deck B")
    if abs(width - code / 256 * PERIOD_S) > WIDTH_LSB * PERIOD_S / 256:
        raise WaveError(f"deck B: the DPWM's pulse is {width * 1e9:.1f} ns wide, not code {code}'s "
                        f"{code / 256 * PERIOD_S * 1e9:.1f} ns")
    if abs(vbp_end - vbp_start) > LOCK_DRIFT_V:
        raise WaveError(f"deck B: VBP moves by {(vbp_end - vbp_start) * 1e3:+.2f} mV over the window, so the ramp "
                        "reference is not at its lock (RAMP_LOCK_V)")
    parts = {"blocks": left, "input_pins": drive - spare, "bias_outputs": outputs}
    parts["total"] = parts["blocks"] + parts["input_pins"] + parts["bias_outputs"]
    return parts, width, vbp_end - vbp_start


def pin_power(held_w, leftout_w):
    """The whole input power, W: the held deck's PVDD and VDD power with the left-out VDD power added."""
    return held_w + leftout_w


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m divrise.crossover")
    parser.add_argument("deck", help="held-block crossover deck, e.g. benches/crossover.sp")
    parser.add_argument("--window", type=float, default=10e-6, help="averaging time before the flip, s")
    # A 20 ns step read the blocks' power of a 2 ns step to within 0.05 % at tt (40.66 against 40.68 uW, before VBP
    # was held) in 0.6 times the CPU time. The window is one PAR period from the rising edge after the enable. In a
    # 12.5 us run at tt the windows from 4.5 us on read within 0.15 % of each other.
    parser.add_argument("--step", type=float, default=20e-9, help="maximum step of deck B, s")
    parser.add_argument("--start", type=float, default=6.5e-6, help="start of deck B's power window, s")
    parser.add_argument("--end", type=float, default=8.5e-6, help="end of deck B's power window and run, s")
    arguments = parser.parse_args(argv)

    try:
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER", "PDK_ROOT"):
            if not os.environ.get(name):
                raise WaveError(f"{name} is not set; the bench runs under signoff")
        work = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        kit_path = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        template_path = (ROOT / arguments.deck).resolve()
        for path in (template_path, kit_path):
            if not path.is_file():
                raise WaveError(f"{path} is missing")
        template = template_path.read_text()
        code = held_code(template)
        lock = ramp_lock(os.environ["SIGNOFF_CORNER"])
        print(f"crossover: {template_path.name}, code {code}, VDD = {vdd} V", flush=True)

        # write the kit cells of both decks and the held deck
        kit = work / "crossover_kit.spice"
        held_text = held_deck(template, template_path.parent, header, netlist, kit)
        charger_text = CHARGER.read_text()
        kit.write_text(kit_cells(cell_names(charger_text) | cell_names(held_text), kit_path.read_text()))

        # The compatibility mode must be set before the netlist is read, so it can't go in the decks.
        (work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                         "set ngbehavior=hsa\n")

        # run the held blocks through the crossover
        deck = work / "crossover_held.sp"
        deck.write_text(held_text)
        text, seconds_held = run_deck(deck, work / "crossover_held.log", "crossover")
        held_w, flip, vdd_held_w = held_figures(text, read_table(work / "crossover.txt"), vdd, arguments.window)

        # run the left-out loads at the held code
        deck = work / "crossover_leftout.sp"
        deck.write_text(leftout_deck(header, kit, netlist, charger_text, held_text, BOARD.read_text(), code, lock,
                                     arguments.step, arguments.start, arguments.end))
        text, seconds_leftout = run_deck(deck, work / "crossover_leftout.log", "crossover")
        parts, width, drift = leftout_figures(text, code)
    except (WaveError, OSError, ValueError) as error:
        print(f"Error: {error}")
        return 1

    print(f"pin_mw = {pin_power(held_w, parts['total']) * 1e3:.4f}")
    print(f"pin_held_mw = {held_w * 1e3:.4f}")
    print(f"leftout_uw = {parts['total'] * 1e6:.3f}")
    print(f"leftout_blocks_uw = {parts['blocks'] * 1e6:.3f}")
    print(f"leftout_input_pins_uw = {parts['input_pins'] * 1e6:.3f}")
    print(f"leftout_bias_outputs_uw = {parts['bias_outputs'] * 1e6:.3f}")
    print("controller_uw: missing, the synthesised controller's cells are not simulated")
    print(f"vdd_held_uw = {vdd_held_w * 1e6:.3f}")
    print(f"leftout_pwm_ns = {width * 1e9:.2f}")
    print(f"leftout_vbp_drift_mv = {drift * 1e3:.3f}")
    print(f"flip_us = {flip * 1e6:.3f}")
    print(f"cpu_held_s = {seconds_held:.0f}")
    print(f"cpu_leftout_s = {seconds_leftout:.0f}")
    print(f"cpu_s = {seconds_held + seconds_leftout:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
