"""Figures of the charger's benches, from the waveforms that the decks write."""

import argparse
import sys

import numpy as np

from .waves import WaveError, codes_at, column, crossings, pulses, read_table, sample, settle_fit

LSB_S = 1e-6 / 256


def window_edges(table, vdd, first_code, steps):
    """Rising CLK edges that open the first pulse of first_code and of first_code + steps.

    The select lines move just after the rising edge, inside the DPWM's one-shot, so the code of a cycle is read
    20 ns after its edge.
    """
    time, clock = column(table, "time"), column(table, "clk")
    edges = crossings(time, clock, vdd / 2)
    edges = edges[edges + 20e-9 < time[-1]]
    codes = codes_at(table, edges + 20e-9, vdd / 2)
    bounds = []
    for code in (first_code, first_code + steps):
        found = np.nonzero(codes == code)[0]
        if not len(found):
            raise WaveError(f"code {code} never reaches a rising CLK edge in the run")
        bounds.append(edges[found[0]])
    return bounds


def efficiency(table, start, end, capacitance, inductance):
    """(dE_C + dE_L) / E_in between two times, in per cent."""
    time = column(table, "time")
    energy_in = sample(time, column(table, "ein"), [start, end])
    voltage = sample(time, column(table, "vc"), [start, end])
    current = sample(time, column(table, "il"), [start, end])
    drawn = energy_in[1] - energy_in[0]
    if drawn <= 0:
        raise WaveError("no energy was drawn over the window")
    stored = 0.5 * capacitance * (voltage[1] ** 2 - voltage[0] ** 2) + 0.5 * inductance * (current[1] ** 2 - current[0] ** 2)
    return 100.0 * stored / drawn


def staircase_settle(table, start, end, steps, vdd):
    """Reservoir rise over a window against steps ideal LSB steps of vdd/256, in per cent (0 when settled)."""
    time = column(table, "time")
    voltage = sample(time, column(table, "vc"), [start, end])
    return 100.0 * (voltage[1] - voltage[0]) / (steps * vdd / 256) - 100.0


def dnl(widths, gaps=0):
    """Worst |DNL| in LSB of {code: width} over steps between consecutive codes, with the LSB from the end points.

    Up to gaps codes may be missing inside the range; the steps next to a missing code are left out.
    """
    codes = sorted(widths)
    missing = (codes[-1] - codes[0] + 1 - len(codes)) if codes else 0
    if len(codes) < 3 or missing > gaps:
        raise WaveError(f"DNL needs a width for every code of a range of three or more ({missing} missing)")
    lsb = (widths[codes[-1]] - widths[codes[0]]) / (codes[-1] - codes[0])
    if lsb <= 0:
        raise WaveError("the pulse width does not rise over the range")
    steps = [((widths[code + 1] - widths[code]) / lsb - 1, code + 1) for code in codes if code + 1 in widths]
    value, where = max(steps, key=lambda step: abs(step[0]))
    return abs(value), where, lsb


def widths_by_code(table, vdd, signal="pwm", active_high=True):
    """{code: [widths]} of every pulse on signal, by the code on the code lines at its start."""
    time = column(table, "time")
    found = pulses(time, column(table, signal), vdd / 2, active_high)
    if not found:
        raise WaveError(f"no complete pulse on {signal}")
    starts = np.array([start for start, _ in found])
    codes = codes_at(table, starts, vdd / 2)
    result = {}
    for (start, end), code in zip(found, codes):
        result.setdefault(int(code), []).append(end - start)
    return result, found


def clocked_pulses(table, vdd, signal="pwm", window=20e-9):
    """(pulses that start within window after a rising CLK edge, stray pulses that start elsewhere)."""
    time = column(table, "time")
    found = pulses(time, column(table, signal), vdd / 2)
    if not found:
        raise WaveError(f"no complete pulse on {signal}")
    edges = crossings(time, column(table, "clk"), vdd / 2)
    clocked, stray = [], []
    for start, end in found:
        earlier = edges[edges <= start + 1e-12]
        (clocked if len(earlier) and start - earlier[-1] < window else stray).append((start, end))
    return clocked, stray


def ramp_widths_by_code(table, vdd, vref, first=0, last=255):
    """{code: [widths]} from the rising CLK edge of each clocked pulse to the ramp's crossing of vref, codes first
    to last.

    The CLK edge follows a source breakpoint, so its saved time holds to a small fraction of the step, where the
    saved PWM edge can be half a step off. The one-shot's delay adds the same to every width, so DNL keeps it out.
    The crossing is extrapolated from a straight line through the saved points of the ramp between 0.8 and 0.97
    of vref, because the array is reset within a step or two of the trip, so a point above vref may already hold
    the reset, and the comparator's input pair bends the ramp in its last few tens of millivolts. A fast ramp with
    fewer than three points there takes its line from 0.6 vref up.
    """
    time, ramp = column(table, "time"), column(table, "ramp")
    edges = crossings(time, column(table, "clk"), vdd / 2)
    found, _ = clocked_pulses(table, vdd)
    starts = np.array([start for start, _ in found])
    codes = codes_at(table, starts, vdd / 2)
    result = {}
    for (start, end), code in zip(found, codes):
        if not first <= code <= last:
            continue
        window = np.nonzero((time > start) & (time < end + 20e-9))[0]
        if len(window) < 3:
            raise WaveError(f"too few points in the pulse at {start * 1e6:.3f} us")
        peak = window[np.argmax(ramp[window])]
        rising = [index for index in window if index <= peak and 0.8 * vref <= ramp[index] <= 0.97 * vref]
        if len(rising) < 3:
            rising = [index for index in window if index <= peak and 0.6 * vref <= ramp[index] <= 0.97 * vref]
        if len(rising) < 2 or ramp[peak] < 0.8 * vref or time[rising[-1]] - time[rising[0]] <= 0:
            raise WaveError(f"the ramp never reaches VREF in the pulse at {start * 1e6:.3f} us")
        slope, offset = np.polyfit(time[rising], ramp[rising], 1)
        if slope <= 0:
            raise WaveError(f"the ramp falls before VREF in the pulse at {start * 1e6:.3f} us")
        edge = edges[edges <= start][-1]
        result.setdefault(int(code), []).append((vref - offset) / slope - edge)
    return result


def duty_errors(table, vdd, codes, period=1e-6):
    """{code: mean PWM pulse width less code/256 of the period, in LSB} for each of codes."""
    by_code, _ = widths_by_code(table, vdd)
    lsb = period / 256
    missing = [code for code in codes if code not in by_code]
    if missing:
        raise WaveError(f"no pulse at code {missing[0]}")
    return {code: float(np.mean(by_code[code])) / lsb - code for code in codes}


def crossover_power(table, flip_level, window, signal="req"):
    """Mean input power in the window before the first rising edge of signal, and that edge.

    Over a slow linear ramp, a window of twice the averager's time constant reads the same power as the averager
    does at the flip, so the figure carries no lag from the ramp.
    """
    time = column(table, "time")
    flips = crossings(time, column(table, signal), flip_level)
    if not len(flips):
        raise WaveError("the segment never flips in the run")
    flip = flips[0]
    if flip - window < time[0]:
        raise WaveError("the segment flips before a whole averaging window has run")
    energy = sample(time, column(table, "ein"), [flip - window, flip])
    return (energy[1] - energy[0]) / window, flip


def cycle_mean(time, values, start, end):
    """Mean of values from start to end, with both ends interpolated."""
    inside = (time > start) & (time < end)
    ends = sample(time, values, [start, end])
    times = np.concatenate([[start], time[inside], [end]])
    points = np.concatenate([[ends[0]], values[inside], [ends[1]]])
    return float(np.trapezoid(points, times) / (end - start))


def filtered_crossover(table, vdd, share, signal="req"):
    """Input power as the averager holds it at the rising CLK edge at which the comparator decides.

    Each cycle's input power, the energy drawn between consecutive rising CLK edges over the cycle's length, passes
    the averager's share per cycle, y[k] = (1 - share) y[k-1] + share P[k], from 0 at the first edge of the run. The
    comparator decides at the last rising CLK edge before signal first rises, so signal must be the segment latch's
    request: SEG follows it through the controller's synchroniser, two and a half cycles later. Returns (power, edge
    time, code of the pulse that starts at the edge, mean inductor current over the cycle that ends there, reservoir
    voltage there).
    """
    if not 0.0 < share <= 1.0:
        raise WaveError(f"the averager's share must lie in (0, 1], not {share}")
    time = column(table, "time")
    energy, current, reservoir = column(table, "ein"), column(table, "il"), column(table, "vc")
    edges = crossings(time, column(table, "clk"), vdd / 2)
    flips = crossings(time, column(table, signal), vdd / 2)
    if not len(edges):
        raise WaveError("no rising CLK edge in the run")
    if not len(flips):
        raise WaveError(f"{signal} never rises in the run")

    # deciding edge
    earlier = np.nonzero(edges < flips[0])[0]
    if len(earlier) < 2:
        raise WaveError(f"{signal} rises before a whole clock cycle has run")
    decide = earlier[-1]
    used = edges[:decide + 1]

    # filter the cycle powers
    power = np.diff(sample(time, energy, used)) / np.diff(used)
    level = 0.0
    for value in power:
        level = (1.0 - share) * level + share * value

    # state at the edge
    code = int(codes_at(table, used[-1] + 20e-9, vdd / 2)[0])
    mean_current = cycle_mean(time, current, used[-2], used[-1])
    voltage = float(sample(time, reservoir, used[-1])[0])
    return float(level), float(used[-1]), code, mean_current, voltage


def release_times(table, vdd, lsb=LSB_S, settle_pulses=8, last_only=False):
    """For each falling edge of PD: time to the first high-side pulse within 1 LSB of the settled width."""
    time = column(table, "time")
    releases = crossings(time, column(table, "pd"), vdd / 2, rising=False)
    if not len(releases):
        raise WaveError("PD is never released in the run")
    asserted = crossings(time, column(table, "pd"), vdd / 2, rising=True)
    found = pulses(time, column(table, "gate_p_small"), vdd / 2, active_high=False)
    results = []
    for release in releases[-1:] if last_only else releases:
        later = asserted[asserted > release]
        stop = later[0] if len(later) else time[-1]
        chosen = [(start, end) for start, end in found if release < start < stop]
        if len(chosen) <= settle_pulses:
            raise WaveError(f"fewer than {settle_pulses + 1} pulses follow the release at {release * 1e6:.3f} us")
        settled = float(np.median([end - start for start, end in chosen[settle_pulses // 2:settle_pulses + 1]]))
        valid = [(start, end) for start, end in chosen if abs(end - start - settled) <= lsb]
        if not valid:
            raise WaveError("no pulse within 1 LSB of the settled width")
        results.append((valid[0][0] - release, chosen[0][1] - chosen[0][0], settled))
    return results


def miscounted_codes(table, vdd, steps, first, last):
    """(codes of first to last - 1 whose high-side pulse count is not steps, {code: [widths]})."""
    by_code, _ = widths_by_code(table, vdd, "gate_p_small", active_high=False)
    return [code for code in range(first, last) if len(by_code.get(code, [])) != steps], by_code


def missing_clocked(table, vdd, start, end):
    """Rising CLK edges between start and end that start no PWM pulse, and the PWM pulses that start there."""
    time = column(table, "time")
    edges = crossings(time, column(table, "clk"), vdd / 2)
    edges = edges[(edges > start) & (edges < end)]
    if not len(edges):
        raise WaveError("no rising CLK edge in the range")
    clocked, _ = clocked_pulses(table, vdd)
    starts = np.array([begin for begin, _ in clocked])
    missing = [edge for edge in edges if not np.any((starts > edge - 1e-12) & (starts < edge + 20e-9))]
    return missing, [(begin, finish) for begin, finish in clocked if start < begin < end]


def ramp_check(table, vdd, steps, first=10, last=246):
    """(codes whose pulse count is not steps, codes whose mean width falls, DONE's cycle count from wake)."""
    wrong, by_code = miscounted_codes(table, vdd, steps, first, last)
    means = [float(np.mean(by_code[code])) for code in range(first, last + 1) if code in by_code]
    falls = sum(later <= earlier for earlier, later in zip(means, means[1:]))
    time = column(table, "time")
    wake = crossings(time, column(table, "drv_en"), vdd / 2)
    done = crossings(time, column(table, "done"), vdd / 2)
    if not len(wake) or not len(done):
        raise WaveError("the run shows no wake or no DONE")
    falling = crossings(time, column(table, "clk"), vdd / 2, rising=False)
    cycles = int(np.sum((falling > wake[0] + 100e-9) & (falling < done[0] + 100e-9)))
    return wrong, falls, cycles, done[0]


def loop_step(time, pwm, level, step, settle=6e-6, cycles_per_update=2):
    """(gain per update, phase margin in degrees, first error) of a sampled first-order loop after a step at step.

    Pulse widths after the step, averaged over each update's cycles, decay as e(k+1) = (1 - gain) e(k). The loop
    L(z) = gain / (z - 1) crosses unity where 2 sin(wT/2) = gain, so its margin is 90 degrees less asin(gain / 2).
    """
    found = pulses(time, pwm, level)
    starts = np.array([start for start, _ in found])
    widths = np.array([end - start for start, end in found])
    final = widths[starts > time[-1] - settle]
    if len(final) < 3 or not np.any(starts > step):
        raise WaveError("too few pulses after the step to read the loop")
    noise = max(float(np.std(final)), 1e-12)
    after = widths[starts > step]
    count = len(after) // cycles_per_update
    means = after[:count * cycles_per_update].reshape(count, cycles_per_update).mean(axis=1)
    errors = means - float(np.median(final))
    # Successive differences decay by the same ratio and carry no error from a final value not yet reached
    steps = np.diff(means)
    if count < 4 or abs(steps[0]) < 10 * noise:
        raise WaveError("the step does not stand out of the width noise")
    used = [steps[0]]
    for change in steps[1:]:
        if abs(change) < max(4 * noise, 0.1 * abs(steps[0])):
            break
        used.append(change)
    if len(used) < 3:
        raise WaveError("the step decays within three updates, too fast to read a ratio")
    ratio = float(np.median([later / earlier for earlier, later in zip(used, used[1:])]))
    gain = 1.0 - ratio
    if not 0.0 < gain < 2.0:
        raise WaveError(f"the loop does not settle (error ratio {ratio:.3f} per update)")
    return gain, 90.0 - np.degrees(np.arcsin(gain / 2)), float(errors[0])


def tank_fit(table, start, cycles, inductance, period=1e-6):
    """Fit of the inductor's cycle means from start over cycles to I_end + (I_0 - I_end) exp(-t / tau).

    Returns (I_end, tau, R) with R = L / tau, the series resistance from SW to the clamp. The clock period sets the
    cycles; tau is searched from a tenth of a period to the whole span. A fit at either end of that range, or one whose
    decay is not ten times the scatter of the cycle means about it, fails.
    """
    time, current = column(table, "time"), column(table, "il")
    if time[-1] < start + cycles * period or time[0] > start:
        raise WaveError("the run does not cover the fitted cycles")
    means = []
    for index in range(cycles):
        inside = (time >= start + index * period) & (time <= start + (index + 1) * period)
        if inside.sum() < 3:
            raise WaveError(f"too few points in cycle {index} of the fit")
        means.append(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    taus = np.geomspace(0.1, float(cycles), 2000)
    final, initial, tau, error = settle_fit(means, taus)
    if abs(initial - final) < 10 * np.sqrt(error / cycles):
        raise WaveError("the current shows no decay to fit above the scatter of its cycle means")
    if tau in (taus[0], taus[-1]):
        raise WaveError(f"the decay time of the fit sits at the end of its range ({tau:.2f} cycles)")
    tau_s = tau * period
    return float(final), tau_s, inductance / tau_s


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m divrise.measure")
    parser.add_argument("figure", choices=["window", "dnl", "crossover", "crossover_filtered", "release", "charge", "pulses", "clocked", "loop", "tank"])
    parser.add_argument("table")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--vref", type=float, default=1.145, help="dnl: the comparator's threshold")
    parser.add_argument("--code", type=int, default=128, help="window: first code")
    parser.add_argument("--steps", type=int, default=4, help="window: codes in the window")
    parser.add_argument("--nch", type=int, default=1, help="charge: pulses per code")
    parser.add_argument("--capacitance", type=float, default=5e-6)
    parser.add_argument("--inductance", type=float, default=100e-6)
    parser.add_argument("--first", type=int, default=10)
    parser.add_argument("--last", type=int, default=246)
    parser.add_argument("--window", type=float, default=10e-6, help="crossover: averaging time before the flip")
    parser.add_argument("--signal", default="req", help="crossover, crossover_filtered: the column that flips")
    parser.add_argument("--share", type=float, help="crossover_filtered: C_s / (C_s + C_avg), the averager's share per cycle")
    parser.add_argument("--last-release", action="store_true", help="release: report the last release alone")
    parser.add_argument("--start", type=float, default=0.0, help="clocked: first time of the range, s")
    parser.add_argument("--end", type=float, default=1.0, help="clocked: last time of the range, s")
    parser.add_argument("--cut", type=float, help="clocked: a time inside the cycle whose ramp is cut, s")
    parser.add_argument("--step", type=float, help="loop: time of the step, s")
    parser.add_argument("--pulse", default="pwm", help="loop: the column that carries the pulses")
    parser.add_argument("--cycles", type=int, default=38, help="tank: cycles in each fit")
    parser.add_argument("--offset", type=float, help="tank: the clamp's voltage less code/256 of the supply, V")
    arguments = parser.parse_args(argv)

    try:
        table = read_table(arguments.table)
        print(f"measure: {arguments.figure} from {arguments.table}, {len(column(table, 'time'))} rows", file=sys.stderr)
        if arguments.figure == "window":
            start, end = window_edges(table, arguments.vdd, arguments.code, arguments.steps)
            later_start, later_end = window_edges(table, arguments.vdd, arguments.code + 1, arguments.steps)
            first = efficiency(table, start, end, arguments.capacitance, arguments.inductance)
            later = efficiency(table, later_start, later_end, arguments.capacitance, arguments.inductance)
            print(f"eff_pct = {first:.4f}")
            print(f"eff_later_pct = {later:.4f}")
            print(f"shift_pts = {abs(later - first):.4f}")
            print(f"settle_pct = {staircase_settle(table, start, end, arguments.steps, arguments.vdd):.3f}")
        elif arguments.figure == "dnl":
            by_code = ramp_widths_by_code(table, arguments.vdd, arguments.vref, arguments.first, arguments.last)
            _, stray = clocked_pulses(table, arguments.vdd)
            print(f"stray_pulses = {len(stray)}" + "".join(f"   (at {start * 1e6:.3f} us)" for start, _ in stray[:3]))
            missing = [code for code in range(arguments.first, arguments.last + 1) if code not in by_code]
            if arguments.first in missing or arguments.last in missing:
                raise WaveError(f"no clocked pulse at code {missing[0]}, an end of the range")
            print(f"missing_codes = {len(missing)}" + "".join(f"   (code {code})" for code in missing[:3]))
            widths = {code: float(np.median(by_code[code])) for code in range(arguments.first, arguments.last + 1) if code in by_code}
            worst, where, lsb = dnl(widths, gaps=5)
            print(f"dnl_lsb = {worst:.4f}")
            print(f"dnl_worst_code = {where}")
            print(f"lsb_ns = {lsb * 1e9:.4f}")
            for code, error in duty_errors(table, arguments.vdd, (arguments.first, 128, arguments.last)).items():
                print(f"duty_error{code}_lsb = {error:.3f}")
        elif arguments.figure == "crossover":
            power, flip = crossover_power(table, arguments.vdd / 2, arguments.window, arguments.signal)
            print(f"pin_mw = {power * 1e3:.4f}")
            print(f"flip_us = {flip * 1e6:.3f}")
        elif arguments.figure == "crossover_filtered":
            if arguments.share is None:
                raise WaveError("the crossover_filtered figure needs --share")
            power, edge, code, current, voltage = filtered_crossover(table, arguments.vdd, arguments.share, arguments.signal)
            if code == 0:
                raise WaveError("the code lines read 0 at the deciding edge")
            print(f"pin_mw = {power * 1e3:.4f}")
            print(f"flip_us = {edge * 1e6:.3f}")
            print(f"flip_code = {code}")
            print(f"il_ma = {current * 1e3:.3f}")
            print(f"vc_share_pct = {100 * voltage / (code / 256 * arguments.vdd):.2f}")
        elif arguments.figure == "release":
            for delay, first, settled in release_times(table, arguments.vdd, last_only=arguments.last_release):
                print(f"t_us = {delay * 1e6:.4f}")
                print(f"first_width_ns = {first * 1e9:.3f}")
                print(f"settled_width_ns = {settled * 1e9:.3f}")
        elif arguments.figure == "charge":
            wrong, falls, cycles, done = ramp_check(table, arguments.vdd, arguments.nch, arguments.first, arguments.last)
            vc = float(sample(column(table, "time"), column(table, "vc"), done)[0])
            print(f"bad_codes = {len(wrong)}" + (f"   (first: code {wrong[0]})" if wrong else ""))
            print(f"width_falls = {falls}")
            print(f"done_cycles = {cycles}")
            print(f"done_cycle_error = {cycles - (arguments.last - arguments.first) * arguments.nch}")
            print(f"vc_done_pct = {100 * vc / (arguments.last / 256 * arguments.vdd):.3f}")
        elif arguments.figure == "pulses":
            wrong, by_code = miscounted_codes(table, arguments.vdd, arguments.nch, arguments.first, arguments.last + 1)
            print(f"bad_codes = {len(wrong)}" + "".join(f"   (code {code}: {len(by_code.get(code, []))} pulses)" for code in wrong[:3]))
        elif arguments.figure == "clocked":
            missing, found = missing_clocked(table, arguments.vdd, arguments.start, arguments.end)
            _, stray = clocked_pulses(table, arguments.vdd)
            print(f"missing_pulses = {len(missing)}" + "".join(f"   (edge at {edge * 1e6:.3f} us)" for edge in missing[:3]))
            print(f"stray_pulses = {len(stray)}")
            if arguments.cut is not None:
                cut = [(begin, finish) for begin, finish in found if begin <= arguments.cut < finish]
                if not cut:
                    raise WaveError("no pulse spans the cut time")
                after = [(begin, finish) for begin, finish in found if begin > cut[0][1]]
                if not after:
                    raise WaveError("no pulse follows the cut pulse")
                print(f"cut_width_ns = {(cut[0][1] - cut[0][0]) * 1e9:.2f}")
                print(f"next_width_ns = {(after[0][1] - after[0][0]) * 1e9:.2f}")
        elif arguments.figure == "tank":
            if arguments.offset is None:
                raise WaveError("the tank figure needs --offset")
            level = arguments.code / 256 * arguments.vdd + arguments.offset
            # small segment from 2 us, both from 42 us (benches/tankcal.sp)
            for name, start in (("small", 2e-6), ("both", 42e-6)):
                final, tau, resistance = tank_fit(table, start, arguments.cycles, arguments.inductance)
                print(f"{name}_i_ma = {final * 1e3:.4f}")
                print(f"{name}_tau_us = {tau * 1e6:.3f}")
                print(f"{name}_r_ohm = {resistance:.3f}")
                print(f"{name}_level_mv = {(level + final * resistance) * 1e3:.2f}")
                print(f"{name}_level_error_mv = {(level + final * resistance - arguments.code / 256 * arguments.vdd) * 1e3:.2f}")
        elif arguments.figure == "loop":
            if arguments.step is None:
                raise WaveError("the loop figure needs --step")
            gain, margin, first = loop_step(column(table, "time"), column(table, arguments.pulse), arguments.vdd / 2, arguments.step)
            print(f"ramp_loop_gain = {gain:.4f}")
            print(f"ramp_step_ns = {first * 1e9:.3f}")
            print(f"pm_deg = {margin:.2f}")
    except WaveError as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
