"""Tests of the model bench's parsing and parameter fits."""

import numpy as np
import pytest

from divrise.model_bench import (cycle_peaks, dpwm_line, parse_figures, require, sensor_parameters, settle_fit,
                                 stage_parameters)
from divrise.waves import WaveError


def test_parse_figures_reads_name_value_lines():
    figures = parse_figures("model: running\nwidth10_s = 3.9E-08\nnot a figure\nr_high_small_ohm = 19.4\n")
    assert figures == {"width10_s": 3.9e-08, "r_high_small_ohm": 19.4}


def test_parse_figures_fails_on_garbled_value():
    with pytest.raises(WaveError):
        parse_figures("width10_s = fail\n")


def test_require_fails_on_missing_figure():
    with pytest.raises(WaveError):
        require({"width10_s": 1.0}, ["width10_s", "width128_s"], "model_dpwm")


def leg_figures(leg, r_high, r_low, switching, current, cycles=2, period=1e-6):
    """Figures of one switching leg whose loss is exactly R_on conduction plus switching per cycle."""
    high_square, low_square = 3e-12 * (current / 2e-3) ** 2, 2e-12 * (current / 2e-3) ** 2
    out = 1e-8
    loss = r_high * high_square + r_low * low_square + switching * cycles
    return {f"ein_{leg}_j": out + loss, f"eout_{leg}_j": out, f"hsq_{leg}_a2s": high_square,
            f"lsq_{leg}_a2s": low_square, f"charge_{leg}_c": current * cycles * period,
            f"onh_{leg}_si": r_high * high_square * 0.9, f"onhsq_{leg}_si": high_square * 0.9,
            f"onl_{leg}_si": r_low * low_square * 0.8, f"onlsq_{leg}_si": low_square * 0.8}


def test_stage_parameters_known_answer():
    figures = {}
    figures.update(leg_figures("s16", 19.0, 9.0, 6e-12, 2.2e-3))
    figures.update(leg_figures("s4", 19.0, 9.0, 6e-12 + 3e-9 * 6.6e-3, 8.8e-3))
    figures.update(leg_figures("b16", 5.0, 2.4, 15e-12, 2.2e-3))
    figures.update(leg_figures("b4", 5.0, 2.4, 15e-12 + 1e-9 * 6.6e-3, 8.8e-3))
    result = stage_parameters(figures)
    assert result["r_high_small_ohm"] == pytest.approx(19.0)
    assert result["r_low_small_ohm"] == pytest.approx(9.0)
    assert result["r_high_both_ohm"] == pytest.approx(5.0)
    assert result["r_low_both_ohm"] == pytest.approx(2.4)
    # switching energy at the N_ch = 16 current, from intercept and slope
    assert result["switching_small_j"] + result["switching_small_j_per_a"] * 2.2e-3 == pytest.approx(6e-12, rel=1e-6)
    assert result["switching_small_j_per_a"] == pytest.approx(3e-9, rel=1e-6)
    assert result["switching_both_j"] + result["switching_both_j_per_a"] * 2.2e-3 == pytest.approx(15e-12, rel=1e-6)


def test_stage_parameters_fails_without_conduction():
    figures = {}
    for leg in ("s16", "s4", "b16", "b4"):
        figures.update(leg_figures(leg, 10.0, 5.0, 1e-12, 2e-3 if leg.endswith("16") else 8e-3))
    figures["onhsq_s16_si"] = 0.0
    figures["onhsq_s4_si"] = 0.0
    with pytest.raises(WaveError):
        stage_parameters(figures)


def test_dpwm_line_known_answer():
    period = 1e-6
    widths = {code: 1.01 * code / 256 * period + 2e-9 for code in (10, 128, 246)}
    gain, offset = dpwm_line(widths, period)
    assert gain == pytest.approx(1.01)
    assert offset == pytest.approx(2e-9, abs=1e-13)


def test_dpwm_line_catches_half_widths():
    widths = {code: 0.5 * code / 256 * 1e-6 for code in (10, 128, 246)}
    with pytest.raises(WaveError):
        dpwm_line(widths)


def test_dpwm_line_fails_on_one_code():
    with pytest.raises(WaveError):
        dpwm_line({128: 5e-7})


def test_settle_fit_known_answer():
    samples = 1.0 + (0.4 - 1.0) * np.exp(-np.arange(12) / 4.5)
    final, tau = settle_fit(samples)
    assert final == pytest.approx(1.0, abs=1e-3)
    assert tau == pytest.approx(4.5, rel=0.01)


def test_settle_fit_fails_on_flat_samples():
    with pytest.raises(WaveError):
        settle_fit(np.full(12, 0.7) + 1e-3 * np.sin(np.arange(12)))


def synthetic_sensor(offset, gain, tau, currents, step=12.5e-6, end=24.5e-6, period=1e-6, vdd=1.8):
    """Clock and averager output: a sawtooth of 20 mV over a first-order settling to offset + gain * current."""
    time = np.arange(0.0, end, 2e-9)
    clock = np.where((time - 0.5e-6) % period < period / 2, vdd, 0.0) * (time >= 0.5e-6)
    level = np.empty_like(time)
    before = time < step
    start = offset
    level[before] = offset + gain * currents[0] + (start - offset - gain * currents[0]) * np.exp(-time[before] / tau)
    settled = level[before][-1]
    level[~before] = offset + gain * currents[1] + (settled - offset - gain * currents[1]) * np.exp(-(time[~before] - step) / tau)
    sawtooth = 0.02 * (((time - 0.5e-6) % period) / period)
    return time, clock, level + sawtooth


def test_sensor_parameters_known_answer():
    currents = (0.28e-3, 0.56e-3)
    time, clock, vsns = synthetic_sensor(0.55, 850.0, 4.5e-6, currents)
    offset, gain, tau = sensor_parameters(time, clock, vsns, 1.8, 12.5e-6, currents)
    assert gain == pytest.approx(850.0, rel=0.03)
    # the peak carries the sawtooth's height on top of the settled level
    assert offset == pytest.approx(0.57, abs=0.01)
    assert tau == pytest.approx(4.5e-6, rel=0.1)


def test_sensor_parameters_fails_when_output_falls():
    currents = (0.56e-3, 0.28e-3)
    time, clock, vsns = synthetic_sensor(0.55, 850.0, 4.5e-6, (0.28e-3, 0.56e-3))
    with pytest.raises(WaveError):
        sensor_parameters(time, clock, vsns, 1.8, 12.5e-6, currents)


def test_cycle_peaks_fails_without_clock():
    time = np.linspace(0, 5e-6, 500)
    with pytest.raises(WaveError):
        cycle_peaks(time, np.zeros_like(time), np.zeros_like(time), 0.9)
