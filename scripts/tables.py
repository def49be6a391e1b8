#!/usr/bin/env python3
# Device sizing tables

import argparse
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

LIBRARY = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
PREFIX = "sky130_fd_pr__"

CORNERS = {
    "tt": ("tt", 1.80, 27),
    "ss_cold": ("ss", 1.62, -40),
    "ss_hot": ("ss", 1.62, 85),
    "ff_hot": ("ff", 1.98, 85),
}

DEVICES = {
    "nfet_01v8": (+1, [0.15, 0.5, 1, 2]),
    "nfet_01v8_lvt": (+1, [0.5, 1]),
    "pfet_01v8": (-1, [0.15, 0.18, 0.5, 1, 2]),
    "pfet_01v8_lvt": (-1, [0.35, 1]),
    "pfet_01v8_hvt": (-1, [0.15, 0.18]),
}

# FO4 inverters, NMOS 1 um and PMOS 2 um
INVERTERS = [("pfet_01v8", 0.15), ("pfet_01v8", 0.18), ("pfet_01v8_hvt", 0.15)]

WIDTH = 5.0
POINTS = 36
RON_VDS = 0.05

START_UP = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def geometry(width):
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def internal(instance, device):
    return f"@m.{instance}.m{PREFIX}{device}"


def sweep_deck(device, sign, lengths, process, vdd, temp, data):
    # PMOS run with source at ground and negative bias, so one sweep serves both types
    lines = [f"* {device} sweep", f".lib {LIBRARY} {process}", f".temp {temp}",
             "vg gn 0 0", f"eg g 0 gn 0 {sign}",
             f"vhalf half 0 {sign * vdd / 2}", f"vlow low 0 {sign * RON_VDS}", f"vfull full 0 {sign * vdd}"]
    saves = []
    for k, length in enumerate(lengths):
        model = PREFIX + device
        lines += [f"va{k} half da{k} 0", f"xa{k} da{k} g 0 0 {model} w={WIDTH} l={length} {geometry(WIDTH)}",
                  f"vr{k} low dr{k} 0", f"xr{k} dr{k} g 0 0 {model} w={WIDTH} l={length} {geometry(WIDTH)}",
                  f"vl{k} full dl{k} 0", f"xl{k} dl{k} 0 0 0 {model} w={WIDTH} l={length} {geometry(WIDTH)}"]
        name = internal(f"xa{k}", device)
        saves += [f"i(va{k})", f"{name}[gm]", f"{name}[gds]", f"{name}[cgg]", f"i(vr{k})", f"i(vl{k})"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saves),
              f"dc vg 0 {vdd:.4f} {vdd / POINTS:.6f}", f"wrdata {data} " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def inverter_subcircuit(name, pmos, length):
    return [f".subckt {name} a y vdd",
            f"xp y a vdd vdd {PREFIX}{pmos} w=2 l={length} {geometry(2)}",
            f"xn y a 0 0 {PREFIX}nfet_01v8 w=1 l=0.15 {geometry(1)}",
            ".ends"]


def fo4_deck(process, vdd, temp):
    lines = ["* FO4 inverter delay", f".lib {LIBRARY} {process}", f".temp {temp}",
             f"vsupply vdd 0 {vdd}", f"vin in 0 pulse(0 {vdd} 0.2n 50p 50p 1n 2n)"]
    measures = []
    for k, (pmos, length) in enumerate(INVERTERS):
        cell = f"inv{k}"
        lines += inverter_subcircuit(cell, pmos, length)
        lines += [f"x{k}a in n{k}a vdd {cell}", f"x{k}b n{k}a n{k}b vdd {cell}", f"x{k}c n{k}b n{k}c vdd {cell}"]
        lines += [f"x{k}d{node}{j} n{k}{node} n{k}d{node}{j} vdd {cell}" for j in range(3) for node in "ab"]
        lines += [f"x{k}e{j} n{k}c n{k}e{j} vdd {cell}" for j in range(4)]
        half = vdd / 2
        measures += [f"meas tran fall{k} trig v(n{k}a) val={half} rise=2 targ v(n{k}b) val={half} fall=2",
                     f"meas tran rise{k} trig v(n{k}a) val={half} fall=2 targ v(n{k}b) val={half} rise=2"]
    lines += [".control", "tran 2p 4.6n"] + measures
    lines += [f'echo "result fall{k} $&fall{k} rise{k} $&rise{k}"' for k in range(len(INVERTERS))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise RuntimeError(f"ngspice failed on {name}, see {folder / name}.log")
    return result.stdout


def sweep_table(device, sign, lengths, corner, folder):
    process, vdd, temp = CORNERS[corner]
    name = f"sweep_{device}_{corner}"
    data = folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    run(sweep_deck(device, sign, lengths, process, vdd, temp, data.name), folder, name)
    values = np.loadtxt(data, skiprows=1, ndmin=2)
    expected = 1 + 6 * len(lengths)
    if values.shape[1] != expected or values.shape[0] != POINTS + 1:
        raise RuntimeError(f"{name}: {values.shape} in {data.name}, expected {expected} columns")
    vgs = values[:, 0]
    rows, switches = [], []
    for k, length in enumerate(lengths):
        current, gm, gds, cgg, ron_current, leak = (values[:, 1 + 6 * k + j] for j in range(6))
        current = np.abs(current)
        with np.errstate(divide="ignore", invalid="ignore"):
            gm_id = gm / current
            gain = gm / gds
            ft = gm / (2 * math.pi * cgg)
        for j in range(len(vgs)):
            rows.append((length, vgs[j], current[j] / WIDTH, gm_id[j], gain[j], ft[j]))
        ron = RON_VDS / abs(ron_current[-1]) * WIDTH
        if not np.isfinite(ron) or abs(vgs[-1] - vdd) > 1e-3:
            raise RuntimeError(f"{name}: no on-resistance at full gate drive for L = {length}")
        switches.append((corner, device, length, ron, abs(leak[0]) / WIDTH))
    table = folder / f"gmid_{device}_{corner}.csv"
    np.savetxt(table, np.array(rows), delimiter=",", fmt="%.6g",
               header="l_um,vgs_v,id_per_um_a,gm_id_per_v,gm_gds,ft_hz", comments="")
    return switches


def fo4_table(corner, folder):
    process, vdd, temp = CORNERS[corner]
    output = run(fo4_deck(process, vdd, temp), folder, f"fo4_{corner}")
    found = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["result"]:
            for key, value in zip(words[1::2], words[2::2]):
                found[key] = float(value)
    rows = []
    for k, (pmos, length) in enumerate(INVERTERS):
        fall, rise = found.get(f"fall{k}"), found.get(f"rise{k}")
        if fall is None or rise is None or not (0 < fall < 1e-9 and 0 < rise < 1e-9):
            raise RuntimeError(f"fo4_{corner}: measure missing or out of range for {pmos} L = {length}")
        rows.append((corner, pmos, length, fall * 1e12, rise * 1e12, (fall + rise) / 2 * 1e12))
    return rows


def write_csv(path, header, rows):
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.5g}" if isinstance(value, float) else str(value) for value in row) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Build gm/ID, switch and FO4 tables from ngspice sweeps")
    parser.add_argument("--out", default="build/tables")
    arguments = parser.parse_args()
    folder = Path(arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(START_UP)

    start = time.time()
    switches, delays = [], []
    try:
        for corner in CORNERS:
            for device, (sign, lengths) in DEVICES.items():
                print(f"[{time.time() - start:5.1f} s] {corner} {device} sweep", flush=True)
                switches += sweep_table(device, sign, lengths, corner, folder)
            print(f"[{time.time() - start:5.1f} s] {corner} FO4 delay", flush=True)
            delays += fo4_table(corner, folder)
    except (RuntimeError, OSError, ValueError) as problem:
        print(f"FAILED: {problem}", file=sys.stderr)
        return 1

    write_csv(folder / "switch.csv", "corner,device,l_um,ron_ohm_um,ioff_a_per_um", switches)
    write_csv(folder / "fo4.csv", "corner,pmos,l_um,fall_ps,rise_ps,mean_ps", delays)
    print(f"[{time.time() - start:5.1f} s] wrote {len(switches)} switch rows and {len(delays)} FO4 rows to {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
