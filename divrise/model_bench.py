"""Model bench: block simulations at the sign-off corner, the model's parameter file and the model's figures."""

import argparse
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import waves
from .waves import WaveError, column, crossings, parse_figures, read_table, require

ROOT = Path(__file__).resolve().parent.parent
BLOCK_DECKS = ("model_stage", "model_dpwm", "model_sensor")
MODEL_SOURCES = ("model/tank.sv", "model/power_stage.sv", "model/dpwm_transfer.sv", "model/segment_sensor.sv",
                 "model/charger_model.sv", "model/model_bench.sv", "rtl/controller.sv")

# Board parts and fixed values of the model
BOARD = {
    "period_s": 1e-6,
    "diode_drop_v": 0.7,
    "inductance_h": 100e-6,
    "dcr_ohm": 4.0,
    "winding_shunt_ohm": 61e3,
    "capacitance_f": 5e-6,
    "esr_ohm": 0.05,
}

# The controller's cells and the charger's kit buffers are not simulated here. Their power is estimated as 1 pF
# switched once a cycle at VDD: the synthesised controller has 65 flip-flops, whose clock pins and internal clock
# nodes take about 10 fF each, and the clock buffers drive about 0.3 pF of pins and wire.
LOGIC_CAPACITANCE_F = 1.0e-12

STAGE_LEGS = {"small": ("s16", "s4"), "both": ("b16", "b4")}


def stage_parameters(figures, period=1e-6, cycles=2):
    """R_on of each switch and the switching energy per cycle (J and J/A) for each segment state.

    R_on is the drop times the current over the square of the current, where the switch is fully on. The switching
    energy is the stage's loss (PVDD energy less the energy out at SW) less the conduction that R_on books over each
    phase, and is fitted against the mean current of two legs.
    """
    result = {}
    for state, legs in STAGE_LEGS.items():
        high = sum(figures[f"onh_{leg}_si"] for leg in legs)
        high_square = sum(figures[f"onhsq_{leg}_si"] for leg in legs)
        low = sum(figures[f"onl_{leg}_si"] for leg in legs)
        low_square = sum(figures[f"onlsq_{leg}_si"] for leg in legs)
        if high_square <= 0 or low_square <= 0 or high <= 0 or low <= 0:
            raise WaveError(f"no conduction to read R_on of the {state} state from")
        r_high, r_low = high / high_square, low / low_square
        currents, energies = [], []
        for leg in legs:
            loss = figures[f"ein_{leg}_j"] - figures[f"eout_{leg}_j"]
            conduction = r_high * figures[f"hsq_{leg}_a2s"] + r_low * figures[f"lsq_{leg}_a2s"]
            energies.append((loss - conduction) / cycles)
            currents.append(abs(figures[f"charge_{leg}_c"]) / (cycles * period))
        if abs(currents[1] - currents[0]) < 1e-4:
            raise WaveError(f"the {state} legs ran at the same current")
        slope = (energies[1] - energies[0]) / (currents[1] - currents[0])
        result[f"r_high_{state}_ohm"] = r_high
        result[f"r_low_{state}_ohm"] = r_low
        result[f"switching_{state}_j"] = energies[0] - slope * currents[0]
        result[f"switching_{state}_j_per_a"] = slope
    return result


def dpwm_line(widths, period=1e-6):
    """(gain, offset in s) of width = gain * code/256 * period + offset, by least squares over {code: width}."""
    if len(widths) < 2:
        raise WaveError("the DPWM line needs the widths of two codes or more")
    codes = np.array(sorted(widths), dtype=float)
    values = np.array([widths[int(code)] for code in codes])
    if np.any(values <= 0) or np.any(values >= period):
        raise WaveError("a DPWM width lies outside the period")
    gain, offset = np.polyfit(codes / 256 * period, values, 1)
    if not 0.8 < gain < 1.2:
        raise WaveError(f"the DPWM gain {gain:.3f} is outside 0.8 to 1.2")
    return float(gain), float(offset)


def cycle_peaks(time, clock, signal, level):
    """(start times, highest value of signal) of every whole cycle between rising edges of clock."""
    edges = crossings(time, clock, level)
    if len(edges) < 3:
        raise WaveError("fewer than two whole clock cycles")
    starts, peaks = [], []
    for begin, end in zip(edges, edges[1:]):
        inside = (time >= begin) & (time < end)
        if inside.sum() < 2:
            raise WaveError(f"too few points in the cycle at {begin * 1e6:.3f} us")
        starts.append(begin)
        peaks.append(float(np.max(signal[inside])))
    return np.array(starts), np.array(peaks)


def settle_fit(values, shortest=0.2, longest=None):
    """(final value, time constant in samples) of values = final + (first - final) exp(-n / tau).

    A fit at either end of the searched range, or whose change is not ten times the scatter about it, fails.
    """
    values = np.asarray(values, dtype=float)
    count = len(values)
    if count < 5:
        raise WaveError("too few samples to fit a settling")
    longest = longest or 4.0 * count
    taus = np.geomspace(shortest, longest, 1500)
    final, first, tau, error = waves.settle_fit(values, taus)
    if abs(first - final) < 10 * np.sqrt(error / count):
        raise WaveError("the samples show no settling above their scatter")
    if tau in (taus[0], taus[-1]):
        raise WaveError(f"the fitted time constant sits at the end of its range ({tau:.2f} samples)")
    return float(final), float(tau)


def sensor_parameters(time, clock, vsns, vdd, step_time, currents, period=1e-6, skip=2):
    """(offset V, gain V/A, time constant s) of the averager's per-cycle peak against the high-side current.

    Each of the two phases (before and after step_time) is fitted to its settled peak; the time constant is that of
    the phase after the step, which starts from a settled state.
    """
    starts, peaks = cycle_peaks(time, clock, vsns, vdd / 2)
    # an edge that falls on the step may be read a hair early, so the phases are split half a cycle before it
    before = peaks[(starts < step_time - period / 2) & (starts > starts[0] + skip * period)]
    after = peaks[starts >= step_time - period / 2]
    first, _ = settle_fit(before)
    second, tau = settle_fit(after)
    if currents[1] == currents[0]:
        raise WaveError("the two sensor phases ran at the same current")
    gain = (second - first) / (currents[1] - currents[0])
    if gain <= 0:
        raise WaveError("the sensor's output does not rise with its current")
    return first - gain * currents[0], gain, tau * period


def write_parameters(path, parameters, corner):
    lines = [f"# Model parameters at {corner}, written by divrise/model_bench.py from its block simulations"]
    lines += [f"{name} = {value:.9g}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def build_model(output):
    """Compile the model and its run bench with Icarus into output."""
    command = ["iverilog", "-g2012", "-o", str(output)] + [str(ROOT / source) for source in MODEL_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise WaveError(f"iverilog failed: {result.stderr.strip()}")


def run_model(executable, parameters, nch, code=128, steps=4):
    """Figures of one model run: the whole charge at nch and the window of steps codes from code."""
    command = ["vvp", "-n", str(executable), f"+params={parameters}", f"+nch={nch}", f"+window={code}", f"+steps={steps}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "FATAL" in result.stderr:
        raise WaveError(f"the model run at N_ch = {nch} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    figures = parse_figures(result.stdout)
    require(figures, ["full_eff_pct", "window_eff_pct", "input_uj", "stored_uj", "conduction_uj", "switching_uj",
                      "control_uj", "tank_uj", "input_power_mw"], "the model run")
    return figures


def run_deck(name, work, header, netlist):
    """Write and run one block deck at the corner and return its figures and its text."""
    template = (ROOT / "benches" / f"{name}.sp").read_text().split("\n")
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    deck = [template[0], f".include {header}", f".include {netlist}", f".include {kit}"]
    deck += [line.replace("$ROOT", str(ROOT)) for line in template[1:]]
    path = work / f"{name}.sp"
    path.write_text("\n".join(deck))
    print(f"model: running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True, text=True)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise WaveError(f"{name} ended with {result.returncode}, see {work / (name + '.log')}")
    return parse_figures(result.stdout)


def block_parameters(work, header, netlist, vdd, vref):
    """The model's parameters from the three block decks at the corner, and the control power's parts."""
    stage = run_deck("model_stage", work, header, netlist)
    names = [f"{kind}_{leg}_{unit}" for leg in ("s16", "s4", "b16", "b4") for kind, unit in
             (("ein", "j"), ("eout", "j"), ("hsq", "a2s"), ("lsq", "a2s"), ("charge", "c"), ("onh", "si"),
              ("onhsq", "si"), ("onl", "si"), ("onlsq", "si"))]
    require(stage, names, "model_stage")
    parameters = dict(BOARD)
    parameters["supply_v"] = vdd
    parameters.update(stage_parameters(stage))

    dpwm = run_deck("model_dpwm", work, header, netlist)
    width10, width128, width246, dpwm_power = require(dpwm, ["width10_s", "width128_s", "width246_s", "dpwm_vdd_power_w"], "model_dpwm")
    parameters["dpwm_gain"], parameters["dpwm_offset_s"] = dpwm_line({10: width10, 128: width128, 246: width246})

    sensor = run_deck("model_sensor", work, header, netlist)
    high1, high2, sensor_power = require(sensor, ["high1_a", "high2_a", "sensor_vdd_power_w"], "model_sensor")
    table = read_table(work / "sensor.txt")
    offset, gain, tau = sensor_parameters(column(table, "time"), column(table, "clk"), column(table, "vsns"), vdd,
                                          12.5e-6, (high1, high2))
    parameters["sensor_offset_v"] = offset
    parameters["sensor_gain_v_per_a"] = gain
    parameters["sensor_time_constant_s"] = tau
    parameters["vref_v"] = vref

    logic_power = LOGIC_CAPACITANCE_F * vdd ** 2 / BOARD["period_s"]
    parameters["control_power_w"] = dpwm_power + sensor_power + logic_power
    parts = {"dpwm_bias_power_uw": dpwm_power * 1e6, "sensor_blocks_power_uw": sensor_power * 1e6,
             "logic_power_estimate_uw": logic_power * 1e6}
    return parameters, parts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m divrise.model_bench")
    parser.add_argument("--params", help="run the model alone from this parameter file, with no block simulation")
    parser.add_argument("--nch", type=int, default=16)
    parser.add_argument("--work", help="folder for decks and the model build (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        work = Path(arguments.work or os.environ.get("SIGNOFF_DIR") or "")
        if not str(work) or not work.is_dir():
            raise WaveError("no work folder: give --work or run under signoff with SIGNOFF_DIR set")
        if shutil.which("vvp") is None or shutil.which("iverilog") is None:
            raise WaveError("Icarus Verilog (iverilog, vvp) is not on the path")
        if arguments.params:
            parameters_path = Path(arguments.params)
        else:
            for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
                if not os.environ.get(name):
                    raise WaveError(f"{name} is not set; the block simulations run only under signoff")
            vdd = float(os.environ["SIGNOFF_VDD"])
            vref = float(os.environ.get("SIGNOFF_VREF", "1.145"))
            corner = os.environ["SIGNOFF_CORNER"]
            print(f"model: block simulations at {corner}, VDD = {vdd} V", flush=True)
            parameters, parts = block_parameters(work, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, vref)
            parameters_path = work / "model.params"
            write_parameters(parameters_path, parameters, corner)
            print(f"model: wrote {parameters_path}", flush=True)
            for name, value in parameters.items():
                if name not in BOARD:
                    print(f"param_{name} = {value:.6g}")
            for name, value in parts.items():
                print(f"{name} = {value:.3f}")
            print("model: logic_power_estimate_uw is the controller's cells and the kit buffers, estimated, not simulated")
            crossover = (parameters["vref_v"] - parameters["sensor_offset_v"]) / parameters["sensor_gain_v_per_a"] * vdd
            print(f"crossover_sensed_mw = {crossover * 1e3:.4f}")

        executable = work / "charger_model"
        build_model(executable)
        print(f"model: running the model at N_ch = {arguments.nch}", flush=True)
        figures = run_model(executable, parameters_path, arguments.nch)
    except (WaveError, OSError, KeyError, ValueError) as error:
        print(f"Error: {error}")
        return 1

    suffix = str(arguments.nch)
    print(f"full{suffix}_eff_pct = {figures['full_eff_pct']:.4f}")
    print(f"win{suffix}_eff_pct = {figures['window_eff_pct']:.4f}")
    for name in ("input_uj", "stored_uj", "conduction_uj", "switching_uj", "control_uj", "tank_uj", "input_power_mw",
                 "window_power_mw", "vc_done_v", "done_cycles", "segment_cycles"):
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime - start.ru_utime - start.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
