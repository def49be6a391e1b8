"""Measurement code against signals with known answers."""

import numpy as np
import pytest

from divrise import measure
from divrise.waves import WaveError, read_table

VDD = 1.8
PERIOD = 1e-6
EDGE = 1e-9


def square(time, starts, widths, high=VDD, low=0.0):
    """A signal that is high from each start for its width, with 1 ns edges."""
    points = [(time[0], low)]
    for start, width in zip(starts, widths):
        points += [(start, low), (start + EDGE, high), (start + width, high), (start + width + EDGE, low)]
    points.append((time[-1], low))
    times, values = zip(*points)
    return np.interp(time, times, values)


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def clock(time, cycles):
    return square(time, [index * PERIOD for index in range(cycles)], [PERIOD / 2] * cycles)


def code_lines(time, codes):
    """Code lines that take codes[k] at the falling edge of cycle k - 1 (codes[0] from the start)."""
    lines = {}
    for bit in range(8):
        points = [(time[0], VDD * ((codes[0] >> bit) & 1))]
        for index, code in enumerate(codes[1:], start=1):
            change = (index - 0.5) * PERIOD
            points += [(change, points[-1][1]), (change + EDGE, VDD * ((code >> bit) & 1))]
        points.append((time[-1], points[-1][1]))
        times, values = zip(*points)
        lines[f"code{bit}"] = np.interp(time, times, values)
    return lines


def test_efficiency_known_answer(tmp_path):
    time = np.linspace(0, 10e-6, 1001)
    table = {"time": time, "ein": 2e-3 * time, "vc": 0.9 + 0.01e6 * time, "il": np.full_like(time, 2e-3)}
    read = read_table(write(tmp_path / "eff.txt", table))
    got = measure.efficiency(read, 2e-6, 6e-6, 5e-6, 100e-6)
    stored = 0.5 * 5e-6 * ((0.9 + 0.06) ** 2 - (0.9 + 0.02) ** 2)
    assert got == pytest.approx(100 * stored / (2e-3 * 4e-6), rel=1e-6)
    # swapped window edges give a negative energy drawn, which must fail
    with pytest.raises(WaveError):
        measure.efficiency(read, 6e-6, 2e-6, 5e-6, 100e-6)


def test_efficiency_counts_inductor_energy(tmp_path):
    time = np.linspace(0, 4e-6, 401)
    table = {"time": time, "ein": 1e-3 * time, "vc": np.full_like(time, 1.0), "il": 1e-3 + 1e3 * time}
    read = read_table(write(tmp_path / "eff.txt", table))
    stored = 0.5 * 100e-6 * ((1e-3 + 3e-3) ** 2 - (1e-3 + 1e-3) ** 2)
    assert measure.efficiency(read, 1e-6, 3e-6, 5e-6, 100e-6) == pytest.approx(100 * stored / 2e-9, rel=1e-6)


def test_window_edges_find_the_first_pulse_of_a_code(tmp_path):
    time = np.linspace(0, 12e-6, 12001)
    codes = [126, 126, 127, 127, 128, 128, 129, 129, 130, 130, 131, 131]
    table = {"time": time, "clk": clock(time, 12), **code_lines(time, codes)}
    read = read_table(write(tmp_path / "win.txt", table))
    start, end = measure.window_edges(read, VDD, 128, 2)
    assert start == pytest.approx(4e-6 + EDGE / 2, abs=2e-9)
    assert end == pytest.approx(8e-6 + EDGE / 2, abs=2e-9)
    with pytest.raises(WaveError):
        measure.window_edges(read, VDD, 140, 1)


@pytest.mark.parametrize("first, second", [(0.2, -0.4), (-0.4, 0.2)])
def test_dnl_picks_the_worst_step_in_either_order(first, second):
    lsb = 3.9e-9
    widths = {code: code * lsb + 8e-9 for code in range(10, 247)}
    widths[50] += first * lsb
    widths[200] += second * lsb
    worst, where, found_lsb = measure.dnl(widths)
    assert worst == pytest.approx(0.4, abs=1e-3)
    assert where in ((50, 51) if abs(first) > abs(second) else (200, 201))
    assert found_lsb == pytest.approx(lsb, rel=1e-3)


def test_dnl_rejects_a_gap_and_a_falling_transfer():
    with pytest.raises(WaveError):
        measure.dnl({10: 1.0, 11: 2.0, 13: 4.0})
    worst, where, _ = measure.dnl({10: 1.0, 11: 2.0, 13: 4.0, 14: 5.5}, gaps=1)
    assert (worst, where) == (pytest.approx(1 / 3), 14)
    with pytest.raises(WaveError):
        measure.dnl({10: 3.0, 11: 2.0, 12: 1.0})


def test_widths_by_code_from_waveforms(tmp_path):
    time = np.linspace(0, 6e-6, 60001)
    codes = [10, 10, 11, 11, 12, 12]
    widths = [code * measure.LSB_S for code in codes]
    table = {"time": time, "clk": clock(time, 6), "pwm": square(time, [index * PERIOD for index in range(6)], widths),
             **code_lines(time, codes)}
    by_code, found = measure.widths_by_code(read_table(write(tmp_path / "pwm.txt", table)), VDD)
    assert sorted(by_code) == [10, 11, 12]
    assert len(by_code[11]) == 2
    assert np.mean(by_code[12]) == pytest.approx(12 * measure.LSB_S, abs=0.1e-9)


def test_ramp_widths_take_the_threshold_crossing(tmp_path):
    time = np.linspace(0, 4e-6, 40001)
    codes = [20, 20, 21, 21]
    starts = [index * PERIOD for index in range(4)]
    widths = [code * measure.LSB_S for code in codes]
    ramp = np.zeros_like(time)
    for start, width in zip(starts, widths):
        inside = (time >= start) & (time < start + width + 3e-9)
        ramp[inside] = 1.145 * (time[inside] - start) / width
    table = {"time": time, "clk": clock(time, 4), "pwm": square(time, starts, [w + 3e-9 for w in widths]), "ramp": ramp,
             **code_lines(time, codes)}
    by_code = measure.ramp_widths_by_code(read_table(write(tmp_path / "r.txt", table)), VDD, 1.145)
    assert np.mean(by_code[21]) == pytest.approx(21 * measure.LSB_S - EDGE / 2, abs=0.1e-9)
    assert np.mean(by_code[20]) == pytest.approx(20 * measure.LSB_S - EDGE / 2, abs=0.1e-9)
    flat = {**table, "ramp": np.zeros_like(time)}
    with pytest.raises(WaveError):
        measure.ramp_widths_by_code(read_table(write(tmp_path / "f.txt", flat)), VDD, 1.145)


def test_stray_pulses_are_told_apart(tmp_path):
    time = np.linspace(0, 4e-6, 40001)
    starts = [0.0, 1e-6, 1.6e-6, 2e-6, 3e-6]
    table = {"time": time, "clk": clock(time, 4), "pwm": square(time, starts, [100e-9] * 5)}
    clocked, stray = measure.clocked_pulses(read_table(write(tmp_path / "s.txt", table)), VDD)
    assert len(clocked) == 4
    assert [round(start * 1e6, 2) for start, _ in stray] == [1.6]


def test_crossover_averages_before_the_flip(tmp_path):
    time = np.linspace(0, 40e-6, 4001)
    power = np.where(time < 20e-6, 1.1e-3, 2.0e-3)
    energy = np.concatenate([[0], np.cumsum(power[:-1] * np.diff(time))])
    seg = square(time, [30e-6], [20e-6])
    read = read_table(write(tmp_path / "x.txt", {"time": time, "ein": energy, "seg": seg}))
    got, flip = measure.crossover_power(read, VDD / 2, 5e-6, "seg")
    assert flip == pytest.approx(30e-6, abs=6e-9)
    assert got == pytest.approx(2.0e-3, rel=1e-3)
    got, _ = measure.crossover_power(read, VDD / 2, 15e-6, "seg")
    assert got == pytest.approx((5 * 1.1e-3 + 10 * 2.0e-3) / 15, rel=1e-2)


def test_crossover_without_a_flip_fails(tmp_path):
    time = np.linspace(0, 10e-6, 101)
    read = read_table(write(tmp_path / "x.txt", {"time": time, "ein": time * 1e-3, "seg": np.zeros_like(time)}))
    with pytest.raises(WaveError):
        measure.crossover_power(read, VDD / 2, 5e-6, "seg")


def test_release_skips_a_wrong_first_pulse(tmp_path):
    time = np.linspace(0, 30e-6, 300001)
    pd = VDD - square(time, [1e-6], [40e-6], high=VDD)
    starts = [index * PERIOD + 0.5e-6 for index in range(7, 29)]
    widths = [200e-9, 80e-9] + [39.06e-9] * (len(starts) - 2)
    gate = VDD - square(time, starts, widths)
    read = read_table(write(tmp_path / "r.txt", {"time": time, "pd": pd, "v(xdut.xstage.gate_p_small)": gate}))
    ((delay, first, settled),) = measure.release_times(read, VDD)
    assert delay == pytest.approx(starts[2] - 1e-6, abs=2e-9)
    assert first == pytest.approx(200e-9, abs=1e-9)
    assert settled == pytest.approx(39.06e-9, abs=1e-9)


def test_ramp_check_counts_pulses_per_code(tmp_path):
    time = np.linspace(0, 16e-6, 160001)
    codes = [10] * 4 + [10, 10, 11, 11, 12, 12, 13, 13, 14, 14, 14, 14]
    starts = [index * PERIOD for index in range(4, 16)]
    widths = [codes[index] * measure.LSB_S for index in range(4, 16)]
    drven = square(time, [3.5e-6], [20e-6])
    done = square(time, [11.5e-6], [20e-6])
    table = {"time": time, "clk": clock(time, 16), "v(xdut.xstage.gate_p_small)": VDD - square(time, starts, widths), "v(xdut.drv_en)": drven, "done": done,
             **code_lines(time, codes)}
    wrong, falls, cycles, _ = measure.ramp_check(read_table(write(tmp_path / "c.txt", table)), VDD, 2, 10, 14)
    assert wrong == []
    assert falls == 0
    assert cycles == 8
    wrong, _, _, _ = measure.ramp_check(read_table(write(tmp_path / "c.txt", table)), VDD, 1, 10, 14)
    assert wrong == [10, 11, 12, 13]


def test_missing_and_garbled_tables_fail(tmp_path, capsys):
    with pytest.raises(WaveError):
        read_table(tmp_path / "absent.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("time ein\n0 0\n1e-6 nonsense\n")
    with pytest.raises(WaveError):
        read_table(bad)
    short = tmp_path / "short.txt"
    short.write_text("time ein\n0 0 0\n1e-6 1\n")
    with pytest.raises(WaveError):
        read_table(short)
    assert measure.main(["dnl", str(bad), "--vdd", "1.8"]) == 1
    assert "Error:" in capsys.readouterr().out


def test_vector_names_are_shortened(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    read = read_table(write(tmp_path / "t.txt", {"time": time, "v(xdut.code3)": time, "i(vil)": time}))
    assert set(read) == {"time", "code3", "il"}


def test_a_missing_column_fails(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    read = read_table(write(tmp_path / "t.txt", {"time": time, "ein": time}))
    with pytest.raises(WaveError):
        measure.efficiency(read, 0, 1e-6, 5e-6, 100e-6)


@pytest.mark.parametrize("errors", [(2.0, -1.0), (-1.0, 2.0)])
def test_duty_errors_known_answer(tmp_path, errors):
    time = np.linspace(0, 2e-6, 40001)
    codes = [128, 246]
    widths = [(code + error) * measure.LSB_S for code, error in zip(codes, errors)]
    table = {"time": time, "clk": clock(time, 2), "pwm": square(time, [0.0, PERIOD], widths),
             **code_lines(time, codes)}
    found = measure.duty_errors(read_table(write(tmp_path / "e.txt", table)), VDD, codes)
    for code, error in zip(codes, errors):
        assert found[code] == pytest.approx(error, abs=0.02)
    with pytest.raises(WaveError):
        measure.duty_errors(read_table(write(tmp_path / "m.txt", table)), VDD, [10])


@pytest.mark.parametrize("rise_lsb, expected", [(4.0, 0.0), (4.2, 5.0), (3.8, -5.0)])
def test_staircase_settle_known_answer(tmp_path, rise_lsb, expected):
    time = np.linspace(0, 64e-6, 6401)
    vc = 0.9 + rise_lsb * VDD / 256 * time / time[-1]
    table = read_table(write(tmp_path / "v.txt", {"time": time, "vc": vc}))
    assert measure.staircase_settle(table, 0.0, 64e-6, 4, VDD) == pytest.approx(expected, abs=0.01)


def test_miscounted_codes_finds_a_missing_and_an_extra_pulse(tmp_path):
    time = np.linspace(0, 6e-6, 60001)
    codes = [127, 127, 128, 129, 129, 129]
    gate = VDD - square(time, [index * PERIOD for index in range(6)], [code * measure.LSB_S for code in codes])
    table = read_table(write(tmp_path / "g.txt", {"time": time, "gate_p_small": gate, **code_lines(time, codes)}))
    wrong, by_code = measure.miscounted_codes(table, VDD, 2, 127, 130)
    assert wrong == [128, 129]
    assert len(by_code[129]) == 3


def test_missing_clocked_finds_the_skipped_edge(tmp_path):
    time = np.linspace(0, 5e-6, 50001)
    starts = [0.0, 1e-6, 3e-6, 4e-6]
    widths = [500e-9, 995e-9, 500e-9, 500e-9]
    table = read_table(write(tmp_path / "c.txt", {"time": time, "clk": clock(time, 5), "pwm": square(time, starts, widths)}))
    missing, found = measure.missing_clocked(table, VDD, 0.5e-6, 4.5e-6)
    assert [round(edge * 1e6, 2) for edge in missing] == [2.0]
    assert len(found) == 3
    with pytest.raises(WaveError):
        measure.missing_clocked(table, VDD, 4.6e-6, 4.9e-6)


def loop_table(time, ratio, first=30e-9, step=10.5e-6):
    """Code-246 pulses whose width error decays by ratio every two cycles after step."""
    starts, widths = [], []
    for index in range(40):
        start = index * PERIOD + 5e-9
        update = (index - 11) // 2
        error = first * ratio ** update if start > step else 0.0
        starts.append(start)
        widths.append(961e-9 + error + (0.2e-9 if index % 2 else -0.2e-9))
    return square(time, starts, widths)


@pytest.mark.parametrize("ratio, gain", [(0.8, 0.2), (-0.5, 1.5)])
def test_loop_step_known_answer(ratio, gain):
    time = np.linspace(0, 40e-6, 400001)
    found, margin, first = measure.loop_step(time, loop_table(time, ratio), VDD / 2, 10.5e-6)
    assert found == pytest.approx(gain, abs=0.01)
    assert margin == pytest.approx(90 - np.degrees(np.arcsin(gain / 2)), abs=0.5)
    assert first == pytest.approx(30e-9, rel=0.1)


def test_loop_step_without_decay_fails():
    time = np.linspace(0, 40e-6, 400001)
    with pytest.raises(WaveError):
        measure.loop_step(time, loop_table(time, 1.0), VDD / 2, 10.5e-6)
    with pytest.raises(WaveError):
        measure.loop_step(time, loop_table(time, 0.8, first=0.0), VDD / 2, 10.5e-6)


def test_ramp_widths_extrapolate_a_crossing_between_saved_points(tmp_path):
    time = np.concatenate([np.linspace(0, 60e-9, 61), np.linspace(75e-9, 1e-6, 926)])
    width = 50 * measure.LSB_S
    ramp = np.where(time < 5e-9 + width - 10e-9, 1.145 * np.clip(time - 5e-9, 0, None) / width, 0.0)
    table = {"time": time, "clk": clock(time, 1), "pwm": square(time, [5e-9], [width]), "ramp": ramp,
             **code_lines(time, [50])}
    by_code = measure.ramp_widths_by_code(read_table(write(tmp_path / "x.txt", table)), VDD, 1.145)
    # widths are read from the CLK edge, 4.5 ns before this ramp's release
    assert by_code[50][0] == pytest.approx(width + 5e-9 - EDGE / 2, abs=0.3e-9)

def run_main(capsys, arguments):
    """Figures that main() prints, by name, and its exit status."""
    status = measure.main(arguments)
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value.split()[0])
    return status, figures


@pytest.mark.parametrize("first, second", [(0.3, -0.5), (-0.5, 0.3), (0.5, -0.3), (-0.3, 0.5)])
def test_dnl_takes_the_largest_magnitude_of_one_sided_steps(first, second):
    lsb = 3.9e-9
    widths = {code: code * lsb + 8e-9 for code in range(10, 247)}
    for code in widths:
        widths[code] += first * lsb * (code >= 100) + second * lsb * (code >= 180)
    scale = lsb + (first + second) * lsb / 236
    expected = {100: (1 + first) * lsb / scale - 1, 180: (1 + second) * lsb / scale - 1}
    where = 100 if abs(first) > abs(second) else 180
    worst, found_where, found_lsb = measure.dnl(widths)
    assert found_where == where
    assert worst == pytest.approx(abs(expected[where]), abs=1e-9)
    assert found_lsb == pytest.approx(scale, rel=1e-9)


def charge_table(time, done_at, widths_by_cycle=None):
    """A short ramp from code 10 to 14 at N_ch = 2, the wake at 3.5 us and DONE at done_at."""
    codes = [10] * 4 + [10, 10, 11, 11, 12, 12, 13, 13, 14, 14, 14, 14]
    starts = [index * PERIOD for index in range(4, 16)]
    widths = widths_by_cycle or [codes[index] * measure.LSB_S for index in range(4, 16)]
    return {"time": time, "clk": clock(time, 16), "v(xdut.xstage.gate_p_small)": VDD - square(time, starts, widths),
            "v(xdut.drv_en)": square(time, [3.5e-6], [20e-6]), "done": square(time, [done_at], [20e-6]),
            **code_lines(time, codes)}


def test_done_cycles_count_falling_clock_edges(tmp_path):
    time = np.linspace(0, 16e-6, 160001)
    # DONE 20 ns after the rising edge at 11 us: seven falling edges (4.5 to 10.5 us) but eight rising ones lie between
    read = read_table(write(tmp_path / "c.txt", charge_table(time, 11.02e-6)))
    _, _, cycles, done = measure.ramp_check(read, VDD, 2, 10, 14)
    assert cycles == 7
    assert done == pytest.approx(11.02e-6 + EDGE / 2, abs=2e-9)


def test_a_falling_mean_width_is_counted(tmp_path):
    time = np.linspace(0, 16e-6, 160001)
    codes = [10, 10, 11, 11, 12, 12, 13, 13, 14, 14, 14, 14]
    # code 12 gets 10.5 LSB pulses, below code 11's mean of 11 LSB
    widths = [(10.5 if code == 12 else code) * measure.LSB_S for code in codes]
    read = read_table(write(tmp_path / "c.txt", charge_table(time, 11.5e-6, widths)))
    wrong, falls, cycles, _ = measure.ramp_check(read, VDD, 2, 10, 14)
    assert wrong == []
    assert falls == 1
    assert cycles == 8


def two_release_table(time):
    """PD released at 1 us and again at 16 us; the first valid pulse follows 5.5 us and 6.5 us later."""
    pd = VDD - square(time, [1e-6, 16e-6], [14.2e-6, 30e-6], high=VDD)
    first = [6.5e-6 + index * PERIOD for index in range(9)]
    second = [21.5e-6 + index * PERIOD for index in range(11)]
    widths = [39.06e-9] * 9 + [200e-9] + [39.06e-9] * 10
    gate = VDD - square(time, first + second, widths)
    return {"time": time, "pd": pd, "v(xdut.xstage.gate_p_small)": gate}


def test_the_last_release_is_the_later_one(tmp_path):
    time = np.linspace(0, 33e-6, 330001)
    read = read_table(write(tmp_path / "r.txt", two_release_table(time)))
    ((delay, first, _),) = measure.release_times(read, VDD, last_only=True)
    assert delay == pytest.approx(6.5e-6, abs=2e-9)
    assert first == pytest.approx(200e-9, abs=1e-9)
    both = measure.release_times(read, VDD)
    assert [round(delay * 1e6, 3) for delay, _, _ in both] == [5.5, 6.5]


def test_an_early_flip_fails(tmp_path):
    time = np.linspace(0, 40e-6, 4001)
    energy = 1.5e-3 * time
    for flip, passes in ((4e-6, False), (12e-6, True)):
        seg = square(time, [flip], [20e-6])
        read = read_table(write(tmp_path / "x.txt", {"time": time, "ein": energy, "seg": seg}))
        if passes:
            assert measure.crossover_power(read, VDD / 2, 10e-6, "seg")[0] == pytest.approx(1.5e-3, rel=1e-6)
        else:
            with pytest.raises(WaveError, match="before a whole averaging window"):
                measure.crossover_power(read, VDD / 2, 10e-6, "seg")


def window_table(time):
    """Codes 127 to 134 at two cycles a code, with the reservoir, inductor current and energy drawn all linear in time."""
    codes = [127, 127, 128, 128, 129, 129, 130, 130, 131, 131, 132, 132, 133, 133, 134]
    return {"time": time, "clk": clock(time, 15), **code_lines(time, codes), "v(vc)": 0.9 + 4e3 * time,
            "i(vil)": 2e-3 + 50 * time, "ein": 1.2e-3 * time}


def window_efficiency(start, end):
    def stored(moment):
        return 0.5 * 5e-6 * (0.9 + 4e3 * moment) ** 2 + 0.5 * 100e-6 * (2e-3 + 50 * moment) ** 2
    return 100 * (stored(end) - stored(start)) / (1.2e-3 * (end - start))


def test_main_window_figures(tmp_path, capsys):
    time = np.linspace(0, 15e-6, 15001)
    path = write(tmp_path / "win.txt", window_table(time))
    status, figures = run_main(capsys, ["window", str(path), "--vdd", str(VDD), "--code", "128", "--steps", "4"])
    assert status == 0
    # code 128 first meets the rising edge at 2 us and code 132 at 10 us, codes 129 and 133 at 4 us and 12 us
    first = window_efficiency(2e-6 + EDGE / 2, 10e-6 + EDGE / 2)
    later = window_efficiency(4e-6 + EDGE / 2, 12e-6 + EDGE / 2)
    assert figures["eff_pct"] == pytest.approx(first, abs=1e-4)
    assert figures["eff_later_pct"] == pytest.approx(later, abs=1e-4)
    assert figures["shift_pts"] == pytest.approx(abs(later - first), abs=2e-4)
    assert abs(later - first) > 1


def test_main_charge_figures(tmp_path, capsys):
    time = np.linspace(0, 16e-6, 160001)
    table = charge_table(time, 11.5e-6)
    table["v(vc)"] = 8e3 * time
    path = write(tmp_path / "charge.txt", table)
    status, figures = run_main(capsys, ["charge", str(path), "--vdd", str(VDD), "--nch", "2", "--first", "10", "--last", "14"])
    assert status == 0
    assert figures["bad_codes"] == 0
    assert figures["width_falls"] == 0
    assert figures["done_cycles"] == 8
    assert figures["done_cycle_error"] == 0
    # DONE crosses half supply at 11.5005 us, where the reservoir holds 8e3 V/s times that
    expected = 100 * 8e3 * (11.5e-6 + EDGE / 2) / (14 / 256 * VDD)
    assert figures["vc_done_pct"] == pytest.approx(expected, abs=1e-3)


def test_main_release_reports_the_last_release(tmp_path, capsys):
    time = np.linspace(0, 33e-6, 330001)
    path = write(tmp_path / "release.txt", two_release_table(time))
    status, figures = run_main(capsys, ["release", str(path), "--vdd", str(VDD), "--last-release"])
    assert status == 0
    assert figures["t_us"] == pytest.approx(6.5, abs=1e-3)
    assert figures["first_width_ns"] == pytest.approx(200, abs=1)


def tank_table(time, segments):
    """Inductor current relaxing from 1 mA to each (I_end, tau) of segments, a 4 mA triangle ripple on top."""
    current = np.zeros_like(time)
    for start, stop, final, tau in segments:
        inside = (time >= start) & (time < stop)
        current[inside] = final + (1e-3 - final) * np.exp(-(time[inside] - start) / tau)
    phase = (time % PERIOD) / PERIOD
    ripple = 4e-3 * (np.abs(phase - 0.5) - 0.25)
    return {"time": time, "i(vil)": current + ripple}


def test_tank_fit_reads_the_decay_and_the_resistance(tmp_path):
    time = np.linspace(0, 81e-6, 81001)
    path = write(tmp_path / "tank.txt", tank_table(time, [(0, 42e-6, 2.5e-3, 5e-6), (42e-6, 82e-6, 0.6e-3, 12e-6)]))
    table = read_table(path)
    final, tau, resistance = measure.tank_fit(table, 2e-6, 38, 100e-6)
    assert final == pytest.approx(2.5e-3, rel=2e-3)
    assert tau == pytest.approx(5e-6, rel=2e-3)
    assert resistance == pytest.approx(20.0, rel=2e-3)
    final, tau, resistance = measure.tank_fit(table, 42e-6, 38, 100e-6)
    assert final == pytest.approx(0.6e-3, rel=5e-3)
    assert resistance == pytest.approx(100e-6 / 12e-6, rel=5e-3)


def test_main_tank_level_is_the_clamp_plus_the_drop(tmp_path, capsys):
    time = np.linspace(0, 81e-6, 81001)
    path = write(tmp_path / "tank.txt", tank_table(time, [(0, 42e-6, 2.0e-3, 5e-6), (42e-6, 82e-6, 3.0e-3, 10e-6)]))
    status, figures = run_main(capsys, ["tank", str(path), "--vdd", str(VDD), "--code", "128", "--offset", "-0.02"])
    assert status == 0
    assert figures["small_r_ohm"] == pytest.approx(20.0, rel=2e-3)
    assert figures["both_r_ohm"] == pytest.approx(10.0, rel=5e-3)
    # the clamp at 0.9 V less 20 mV, plus 2 mA through 20 ohm, and 3 mA through 10 ohm
    assert figures["small_level_mv"] == pytest.approx(920.0, abs=0.5)
    assert figures["both_level_mv"] == pytest.approx(910.0, abs=0.5)
    assert figures["small_level_error_mv"] == pytest.approx(20.0, abs=0.5)


def test_tank_fit_fails_on_a_short_run_or_a_flat_current(tmp_path):
    time = np.linspace(0, 30e-6, 30001)
    path = write(tmp_path / "short.txt", tank_table(time, [(0, 31e-6, 2.0e-3, 5e-6)]))
    with pytest.raises(WaveError):
        measure.tank_fit(read_table(path), 2e-6, 38, 100e-6)
    time = np.linspace(0, 81e-6, 81001)
    flat = {"time": time, "i(vil)": np.full_like(time, 1e-3) + 1e-6 * np.sin(2 * np.pi * time / 7e-6)}
    path = write(tmp_path / "flat.txt", flat)
    with pytest.raises(WaveError):
        measure.tank_fit(read_table(path), 2e-6, 38, 100e-6)


def test_main_tank_needs_its_level_and_its_column(tmp_path, capsys):
    time = np.linspace(0, 81e-6, 81001)
    path = write(tmp_path / "tank.txt", tank_table(time, [(0, 82e-6, 2.0e-3, 5e-6)]))
    status, _ = run_main(capsys, ["tank", str(path), "--vdd", str(VDD)])
    assert status == 1
    path = write(tmp_path / "nocurrent.txt", {"time": time, "v(vout)": np.zeros_like(time)})
    status, _ = run_main(capsys, ["tank", str(path), "--vdd", str(VDD), "--offset", "-0.02"])
    assert status == 1


def test_ramp_widths_ignore_a_saved_point_that_holds_the_reset(tmp_path):
    # Points every 4 ns; the array is reset 1 ns after the trip, so the first point above VREF already reads low.
    # The saved PWM edge rises between the points at 0 and 4 ns, so it crosses half supply at 2 ns.
    time = np.arange(0, 2e-6, 4e-9)
    widths = [100 * measure.LSB_S + 2.5e-9, 101 * measure.LSB_S + 2.5e-9]
    starts = [0.0, 1e-6]
    ramp = np.zeros_like(time)
    for start, width in zip(starts, widths):
        rising = (time >= start) & (time < start + width + 1e-9)
        ramp[rising] = 1.145 * (time[rising] - start) / width
        falling = (time >= start + width + 1e-9) & (time < start + width + 3e-9)
        ramp[falling] = 0.3
    table = {"time": time, "clk": clock(time, 2), "pwm": square(time, starts, [w + 3e-9 for w in widths]),
             "ramp": ramp, **code_lines(time, [100, 101])}
    by_code = measure.ramp_widths_by_code(read_table(write(tmp_path / "r.txt", table)), VDD, 1.145)
    assert by_code[100][0] == pytest.approx(widths[0] - 2e-9, abs=0.05e-9)
    assert by_code[101][0] - by_code[100][0] == pytest.approx(measure.LSB_S, abs=0.05e-9)


SHARE = 0.1957


def filtered_table(energies, request_at):
    """A run at N_ch = 1 from code 10 whose cycle k draws energies[k - 1] between rising CLK edges k - 1 and k."""
    cycles = len(energies) + 1
    time = np.linspace(0, cycles * PERIOD, cycles * 1000 + 1)
    edges = np.arange(cycles) * PERIOD + EDGE / 2
    drawn = np.concatenate([[0.0], np.cumsum(energies)])
    request = square(time, [request_at], [time[-1] - request_at - 2 * EDGE])
    return {"time": time, "clk": clock(time, cycles), "v(xdut.req)": request, "ein": np.interp(time, edges, drawn),
            "i(vil)": 1e-3 + 100 * time, "v(vc)": 1e4 * time, **code_lines(time, [10 + index for index in range(cycles)])}


def test_filtered_crossover_settles_on_a_constant_power(tmp_path):
    read = read_table(write(tmp_path / "x.txt", filtered_table([1.2e-9] * 60, 59e-6 + 6e-9)))
    power, edge, code, _, _ = measure.filtered_crossover(read, VDD, SHARE)
    assert power == pytest.approx(1.2e-3, rel=1e-4)
    assert edge == pytest.approx(59e-6 + EDGE / 2, abs=1e-12)
    assert code == 69


@pytest.mark.parametrize("delay", [6e-9, 0.9e-6])
def test_filtered_crossover_reads_a_step_at_the_deciding_edge(tmp_path, delay):
    # 2 mW from the cycle that ends at edge 21, so edge 23 holds three shares of it
    energies = [0.0] * 20 + [2e-9] * 10
    read = read_table(write(tmp_path / "x.txt", filtered_table(energies, 23e-6 + delay)))
    power, edge, code, _, _ = measure.filtered_crossover(read, VDD, SHARE)
    assert power == pytest.approx(2e-3 * (1 - (1 - SHARE) ** 3), rel=1e-4)
    assert edge == pytest.approx(23e-6 + EDGE / 2, abs=1e-12)
    assert code == 33


def test_main_crossover_filtered_prints_the_state_at_the_edge(tmp_path, capsys):
    energies = [0.0] * 20 + [2e-9] * 10
    path = write(tmp_path / "x.txt", filtered_table(energies, 23e-6 + 6e-9))
    status, figures = run_main(capsys, ["crossover_filtered", str(path), "--vdd", str(VDD), "--share", str(SHARE)])
    assert status == 0
    assert figures["pin_mw"] == pytest.approx(2 * (1 - (1 - SHARE) ** 3), rel=1e-4)
    assert figures["flip_us"] == pytest.approx(23.0, abs=1e-3)
    assert figures["flip_code"] == 33
    # the inductor ramp's mean over 22 to 23 us, and 0.23 V against 33/256 of 1.8 V
    assert figures["il_ma"] == pytest.approx(3.25, abs=1e-3)
    assert figures["vc_share_pct"] == pytest.approx(100 * 0.23 / (33 / 256 * VDD), abs=0.01)


def test_filtered_crossover_fails_without_a_request_or_a_column(tmp_path, capsys):
    table = filtered_table([1e-9] * 30, 23e-6)
    silent = write(tmp_path / "silent.txt", {**table, "v(xdut.req)": np.zeros_like(table["time"])})
    with pytest.raises(WaveError):
        measure.filtered_crossover(read_table(silent), VDD, SHARE)
    assert run_main(capsys, ["crossover_filtered", str(silent), "--vdd", str(VDD), "--share", str(SHARE)])[0] == 1
    for name in ("ein", "code5", "v(vc)"):
        path = write(tmp_path / "missing.txt", {key: value for key, value in table.items() if key != name})
        assert run_main(capsys, ["crossover_filtered", str(path), "--vdd", str(VDD), "--share", str(SHARE)])[0] == 1
    path = write(tmp_path / "whole.txt", table)
    assert run_main(capsys, ["crossover_filtered", str(path), "--vdd", str(VDD)])[0] == 1
    early = write(tmp_path / "early.txt", filtered_table([1e-9] * 30, 0.3e-6))
    with pytest.raises(WaveError):
        measure.filtered_crossover(read_table(early), VDD, SHARE)
