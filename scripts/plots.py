"""Datasheet plots."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from divrise.measure import dnl, ramp_widths_by_code, widths_by_code, window_edges  # noqa: E402
from divrise.waves import WaveError, column, read_table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
LIMIT_BYTES = 60_000


def figure(width=6.0, height=3.6, rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "lines.linewidth": 1.0})
    return plt.subplots(rows, 1, figsize=(width, height), sharex=rows > 1, squeeze=False)


def save(shape, path):
    shape.tight_layout()
    shape.savefig(path, dpi=90, metadata={"Software": "scripts/plots.py"})
    size = Path(path).stat().st_size
    print(f"plots: wrote {path}, {size // 1000} kB", flush=True)
    if size > LIMIT_BYTES:
        raise WaveError(f"{path} is {size} bytes, more than {LIMIT_BYTES}")


def read_sweep(path):
    """{corner: [(input power mW, efficiency %, N_ch)]} of the sweep's efficiency.csv."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    curves = {}
    for number, row in enumerate(csv.DictReader(lines), start=2):
        try:
            point = (float(row["input_power_mw"]), float(row["full_eff_pct"]), int(row["nch"]))
        except (KeyError, TypeError, ValueError):
            raise WaveError(f"{path}: line {number} of the table is not a sweep row") from None
        curves.setdefault(row["corner"], []).append(point)
    if not curves:
        raise WaveError(f"{path}: no rows")
    return curves


def plot_efficiency(sweep, path):
    curves = read_sweep(sweep)
    shape, axes = figure()
    axes = axes[0][0]
    for corner in CORNERS:
        points = sorted(curves.get(corner, []))
        if points:
            axes.semilogx([power for power, *_ in points], [eff for _, eff, _ in points], marker="o", markersize=3,
                          label=corner)
    # label N_ch once, on the typical curve
    for power, eff, nch in curves.get("tt", []):
        axes.annotate(f"{nch}", (power, eff), textcoords="offset points", xytext=(0, 5), ha="center", fontsize=7)
    axes.set_xlabel("Mean input power over the charge (mW)")
    axes.set_ylabel("Full-charge efficiency (%)")
    axes.set_title("Model, full charge, N_ch marked on the tt curve")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower center")
    save(shape, path)


def plot_dpwm(table_path, vdd, vref, path, first=10, last=246, period=1e-6):
    table = read_table(table_path)
    by_code, _ = widths_by_code(table, vdd)
    ramp = ramp_widths_by_code(table, vdd, vref, first, last)
    widths = {code: float(np.median(ramp[code])) for code in range(first, last + 1) if code in ramp}
    worst, where, lsb = dnl(widths, gaps=5)
    codes = sorted(code for code in widths if code + 1 in widths)
    steps = [(widths[code + 1] - widths[code]) / lsb - 1 for code in codes]

    shape, axes = figure(height=4.6, rows=2)
    top, bottom = axes[0][0], axes[1][0]
    duty = sorted((code, 100 * float(np.mean(values)) / period) for code, values in by_code.items() if first <= code <= last)
    top.plot([code for code, _ in duty], [value for _, value in duty], label="PWM pulse width")
    top.plot([first, last], [100 * first / 256, 100 * last / 256], linestyle="--", linewidth=0.8, label="code/256")
    top.set_ylabel("Duty (%)")
    top.set_title("DPWM code to duty")
    top.grid(True, alpha=0.3)
    top.legend(loc="upper left")
    bottom.plot([code + 1 for code in codes], steps, drawstyle="steps-mid")
    bottom.axhline(0.5, color="grey", linestyle=":", linewidth=0.8)
    bottom.axhline(-0.5, color="grey", linestyle=":", linewidth=0.8)
    bottom.annotate(f"worst {worst:.3f} LSB at code {where}", (where, steps[codes.index(where - 1)]),
                    textcoords="offset points", xytext=(10, 0), fontsize=7)
    bottom.set_xlabel("Code")
    bottom.set_ylabel("DNL (LSB)")
    bottom.grid(True, alpha=0.3)
    save(shape, path)


def plot_window(table_path, vdd, path, code=128, steps=4):
    table = read_table(table_path)
    start, end = window_edges(table, vdd, code, steps)
    time = column(table, "time")
    inside = (time >= start - 2e-6) & (time <= end + 2e-6)
    microseconds = time[inside] * 1e6

    shape, axes = figure(height=3.6, rows=2)
    top, bottom = axes[0][0], axes[1][0]
    top.plot(microseconds, column(table, "vc")[inside] * 1e3)
    top.set_ylabel("Reservoir, inner node (mV)")
    top.set_title(f"N_ch = 16 window, codes {code} to {code + steps}")
    bottom.plot(microseconds, column(table, "il")[inside] * 1e3, linewidth=0.5)
    bottom.set_ylabel("Inductor current (mA)")
    bottom.set_xlabel("Time (us)")
    for panel in (top, bottom):
        for edge in (start, end):
            panel.axvline(edge * 1e6, color="grey", linestyle="--", linewidth=0.8)
        panel.grid(True, alpha=0.3)
    save(shape, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/plots.py")
    parser.add_argument("--sweep", help="the sweep's efficiency.csv")
    parser.add_argument("--signoff", help="the charger's run folder, e.g. build/signoff/divrise")
    parser.add_argument("--dnl-run", default="tt_sample_1", help="DNL bench run folder")
    parser.add_argument("--vdd", type=float, default=1.8, help="supply of the typical corner")
    parser.add_argument("--vref", type=float, default=1.145, help="the DPWM comparator's threshold")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    if not arguments.sweep and not arguments.signoff:
        parser.error("give --sweep, --signoff or both")

    out = Path(arguments.out)
    try:
        if arguments.sweep:
            print(f"plots: efficiency from {arguments.sweep}", flush=True)
            plot_efficiency(arguments.sweep, out / "model_efficiency.png")
        if arguments.signoff:
            spec = Path(arguments.signoff) / "spec"
            print(f"plots: DPWM from {spec / 'dnl' / arguments.dnl_run}", flush=True)
            plot_dpwm(spec / "dnl" / arguments.dnl_run / "pwm.txt", arguments.vdd, arguments.vref, out / "dpwm_transfer.png")
            print(f"plots: window from {spec / 'win16' / 'tt'}", flush=True)
            plot_window(spec / "win16" / "tt" / "win16.txt", arguments.vdd, out / "win16_window.png")
    except (WaveError, OSError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
