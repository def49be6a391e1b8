"""Datasheet results tables."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

GROUPS = (
    ("efficiency", "Efficiency"),
    ("crossover", "Segment crossover"),
    ("dpwm", "DPWM"),
    ("wake", "Power-down and wake"),
    ("control", "Control power"),
    ("stability", "Stability and start-up"),
    ("model", "Model"),
    ("logic", "Logic and flow"),
    ("own", "Rows of the project's own"),
    ("other", "Other rows"),
)

ROW_GROUPS = {
    "win16_eff": "efficiency", "win16_eff_tt": "efficiency", "win64_eff": "efficiency", "charge_tt": "efficiency",
    "stage16_eff": "efficiency",
    "crossover": "crossover",
    "dpwm_dnl": "dpwm",
    "pd_current": "wake", "pd_release": "wake",
    "control_power": "control",
    "loop_stability": "stability", "bias_startup": "stability",
    "full16_eff": "model", "full16_eff_stretch": "model", "model_win16_tt": "model", "model_agreement_pts": "model",
    "logic_bench": "logic", "logic_reset": "logic", "flow_violations": "logic", "flow_slack": "logic",
}

# Benches that simulate no netlist of their own, by the view they run
COMMAND_VIEWS = {"model": "model", "logic": "RTL and model", "reset": "RTL", "flow": "routed controller"}

STATUS_WORDS = {"pass": "met", "fail": "missed", "error": "not measured", "n/a": "not applicable"}

LAYOUT_CHECKS = ("drc", "lvs", "pex")


class ResultsError(ValueError):
    """A run folder or a configuration that can't give the tables."""


def load_config(path, seen=None):
    """Merged [[spec]], [[goal]], [[corner]] and [[bench]] tables of a configuration and its includes."""
    path = Path(path)
    seen = seen or set()
    if path.resolve() in seen:
        raise ResultsError(f"{path}: included twice")
    seen.add(path.resolve())
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ResultsError(f"{path}: no such configuration") from None
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"{path}: {error}") from None
    merged = {"spec": [], "goal": [], "corner": [], "bench": []}
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        child = load_config(Path(name), seen)
        for key in merged:
            merged[key] += child[key]
    own = {row["name"] for row in data.get("spec", [])}
    for key in merged:
        merged[key] += data.get(key, [])
    merged["own"] = own
    return merged


def read_values(path):
    """{row: [(where, value, unit, netlist)]} of a values.csv, every line parsed or an error."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or [word.strip() for word in lines[0].split(",")] != ["row", "where", "value", "unit", "netlist"]:
        raise ResultsError(f"{path}:1: expected the header row,where,value,unit,netlist")
    values = {}
    for number, fields in enumerate(csv.reader(lines[1:]), start=2):
        if not fields:
            continue
        if len(fields) != 5 or not fields[0] or not fields[1]:
            raise ResultsError(f"{path}:{number}: expected five fields, row and where given")
        try:
            value = float(fields[2])
        except ValueError:
            raise ResultsError(f"{path}:{number}: {fields[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise ResultsError(f"{path}:{number}: {fields[2]!r} is not a finite number")
        values.setdefault(fields[0], []).append((fields[1], value, fields[3], fields[4]))
    return values


def read_report(path):
    """report.json with its spec, goals and layout items by name."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ResultsError(f"{path}: {error}") from None
    if not isinstance(report, dict) or "verdict" not in report or not isinstance(report.get("checks"), dict):
        raise ResultsError(f"{path}: no verdict or checks")
    items = {}
    for check in ("spec", "goals") + LAYOUT_CHECKS:
        for item in report["checks"].get(check, {}).get("items", []):
            if "name" not in item or "status" not in item:
                raise ResultsError(f"{path}: an item of {check} has no name or status")
            items[(check, item["name"])] = item
    return report, items


def read_table_md(path):
    """{about: (limit, unit, status)} of signoff's spec/table.md; an absent file gives nothing."""
    path = Path(path)
    if not path.is_file():
        return {}
    rows = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise ResultsError(f"{path}: a table line without eight cells: {line[:60]}")
        rows[cells[0]] = (cells[1], cells[3], cells[7])
    return rows


def number(value):
    """A figure with four significant digits, and counts as integers."""
    if value == 0:
        return "0"
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    size = abs(value)
    if 1e-3 <= size < 1e5:
        return f"{value:.{max(0, 3 - math.floor(math.log10(size)))}f}"
    return f"{value:.3g}"


def corner_of(where):
    return where.split(" sample ")[0]


def cell_text(entries):
    """One corner's figure: a value, values at one place joined, or the range over samples."""
    samples = [value for where, value, *_ in entries if " sample " in where]
    if samples:
        low, high = min(samples), max(samples)
        return number(low) if low == high else f"{number(low)} to {number(high)}"
    return "; ".join(number(value) for _, value, *_ in entries)


def row_corners(row, corners):
    """Corners a row is judged at: its own list, typical alone for mismatch rows, else every corner."""
    if "corners" in row:
        return list(row["corners"])
    if row.get("samples"):
        return [corners[0]]
    return list(corners)


def extracted_benches(folder):
    """Benches of a run whose cell netlists hold a stage extracted by the project."""
    found = set()
    for path in (folder / "spec").glob("*/*/cells.spice"):
        with path.open() as handle:
            head = handle.read(400)
        if "extracted by the project" in head:
            found.add(path.parent.parent.name)
    return found


def view_of(bench, netlists, extracted):
    if bench in COMMAND_VIEWS:
        return COMMAND_VIEWS[bench]
    if "layout" in netlists:
        return "extracted"
    if "schematic" in netlists:
        return "extracted stage" if bench in extracted else "schematic"
    return ", ".join(sorted(netlists))


def configuration_rows(config_path, folder):
    """Table rows of one configuration's run: figures, limit, status, view, text and pending reason."""
    config = load_config(config_path)
    report, items = read_report(folder / "report.json")
    values = read_values(folder / "spec" / "values.csv")
    printed = read_table_md(folder / "spec" / "table.md")
    corners = [corner["name"] for corner in config["corner"]]
    if not corners:
        raise ResultsError(f"{config_path}: no [[corner]]")
    extracted = extracted_benches(folder)
    figures = report.get("figures", {})

    rows = []
    for spec in config["spec"]:
        name = spec["name"]
        about = spec.get("about", name)
        bench = spec.get("figure", "").split(".")[0]
        item = items.get(("spec", name))
        limit, unit, table_status = printed.get(about, ("", "", ""))
        if not limit and item:
            found = re.search(r"\(((?:at least|at most|no limit)[^)]*)\)", item.get("text", ""))
            limit = found[1] if found else ""
        entries = values.get(name, [])
        unit = unit or next((entry[2] for entry in entries if entry[2]), "") or spec.get("unit", "")
        if table_status:
            status = re.sub(r" on the \w+", "", table_status).replace(" (stretch)", "")
        elif item:
            status = STATUS_WORDS.get(item["status"], item["status"])
        else:
            status = "not in this run"
        if item and item.get("pending"):
            status += ", pending"
        if spec.get("stretch"):
            status += " (stretch)"
        judged = row_corners(spec, corners)
        cells = {}
        for corner in corners:
            here = [entry for entry in entries if corner_of(entry[0]) == corner]
            if here:
                cells[corner] = cell_text(here)
            elif corner in judged:
                cells[corner] = "no figure"
            else:
                cells[corner] = ""
        view = view_of(bench, {entry[3] for entry in entries}, extracted) if entries else COMMAND_VIEWS.get(bench, "")
        if not view and bench in extracted:
            view = "extracted stage"
        group = ROW_GROUPS.get(name) or ("own" if name in config["own"] else "other")
        rows.append({"name": name, "about": about, "group": group, "limit": limit or "not printed", "unit": unit,
                     "cells": cells, "status": status, "view": view, "pending": (item or {}).get("pending", ""),
                     "text": (item or {}).get("text", ""), "failed": bool(item) and item["status"] != "pass"})

    for goal in config["goal"]:
        name = goal["figure"]
        item = items.get(("goals", name))
        cells = {corner: "" for corner in corners}
        value = figures.get(f"goal.{name}", figures.get(name))
        if isinstance(value, (int, float)):
            cells[corners[0]] = number(float(value))
        elif item:
            cells[corners[0]] = "no figure"
        bounds = [f"at least {goal['min']}"] if "min" in goal else []
        bounds += [f"at most {goal['max']}"] if "max" in goal else []
        status = STATUS_WORDS.get(item["status"], item["status"]) if item else "not in this run"
        if item and item.get("pending"):
            status += ", pending"
        rows.append({"name": name, "about": f"Goal {name}: {goal.get('value', '').replace('spec.', '')}", "group": ROW_GROUPS.get(name, "other"),
                     "limit": ", ".join(bounds), "unit": "pts" if name.endswith("_pts") else "", "cells": cells,
                     "status": status, "view": "model and extracted stage", "pending": (item or {}).get("pending", ""),
                     "text": (item or {}).get("text", ""), "failed": bool(item) and item["status"] != "pass"})

    layout = []
    for check in LAYOUT_CHECKS:
        for (kind, name), item in items.items():
            if kind == check:
                layout.append({"check": check.upper() if check != "pex" else "Extraction", "cell": name,
                               "text": item.get("text", ""), "status": STATUS_WORDS.get(item["status"], item["status"])})
    return {"name": Path(config_path).stem, "verdict": report["verdict"], "corners": corners, "rows": rows,
            "layout": layout}


def escape(text):
    return str(text).replace("\\", "\\\\").replace("*", "\\*").replace("|", "\\|").replace("`", "\\`")


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {escape(row[0]) or ' '}")
        lines += [f"     - {escape(cell) or ' '}" for cell in row[1:]]
    return lines + [""]


def heading(text, mark="~"):
    return [text, mark * len(text), ""]


def read_sweep(path):
    """{(corner, nch): row} of the sweep's efficiency.csv."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    need = ["corner", "nch", "input_power_mw", "full_eff_pct", "conduction_uj", "switching_uj", "control_uj", "tank_uj"]
    reader = csv.DictReader(lines)
    if not reader.fieldnames or any(name not in reader.fieldnames for name in need):
        raise ResultsError(f"{path}: the header lacks one of {', '.join(need)}")
    table = {}
    for number_, row in enumerate(reader, start=2):
        try:
            table[(row["corner"], int(row["nch"]))] = {name: float(row[name]) for name in need[2:]}
        except (TypeError, ValueError):
            raise ResultsError(f"{path}: line {number_} of the table is not a row of numbers") from None
    if not table:
        raise ResultsError(f"{path}: no rows")
    return table


def loss_lines(sweep, corners, steps=(16, 64)):
    header = ["N_ch", "Corner", "Input power (mW)", "Conduction (nJ)", "Switching (nJ)", "Control (nJ)",
              "Tank and diode (nJ)", "Full-charge efficiency (%)"]
    rows = []
    for nch in steps:
        for corner in corners:
            row = sweep.get((corner, nch))
            if row is None:
                rows.append([str(nch), corner] + ["no figure"] * 6)
                continue
            energies = [f"{row[name] * 1e3:.1f}" for name in ("conduction_uj", "switching_uj", "control_uj", "tank_uj")]
            rows.append([str(nch), corner, f"{row['input_power_mw']:.3f}"] + energies + [f"{row['full_eff_pct']:.2f}"])
    return list_table(header, rows, [6, 9, 11, 11, 11, 11, 11, 12])


def write_results(configs, run, out, sweep=None, sweep_run=None):
    corners = configs[0]["corners"]
    verdicts = ", ".join(f"{config['name']} {config['verdict']}" for config in configs)
    lines = [f"Generated by ``scripts/datasheet.py`` from the {run} ({verdicts}). Do not edit by hand.", "",
             f".. |results_run| replace:: {run}"]
    if sweep_run:
        lines.append(f".. |sweep_run| replace:: {sweep_run}")
    lines += ["", "A figure is the value that sign-off printed for the row at that corner, and a range spans the "
              "corner's mismatch samples. A corner that the row is not judged at is left empty, and a judged corner "
              "whose runs gave no value reads no figure. In the view column, extracted stage means that the stage "
              "was simulated from its extraction and every other block from its schematic.", ""]

    rows = [row for config in configs for row in config["rows"]]
    for key, title in GROUPS:
        members = [row for row in rows if row["group"] == key]
        if not members:
            continue
        lines += heading(title)
        header = ["Row", "Limit", "Unit"] + corners + ["Status", "View"]
        table = [[row["about"], row["limit"], row["unit"]] + [row["cells"].get(corner, "") for corner in corners]
                 + [row["status"], row["view"]] for row in members]
        lines += list_table(header, table, [30, 10, 5] + [9] * len(corners) + [8, 9])

    layout = [entry for config in configs for entry in config["layout"]]
    if layout:
        lines += heading("Stage layout")
        lines += list_table(["Check", "Cell", "Result", "Status"],
                            [[entry["check"], entry["cell"], entry["text"], entry["status"]] for entry in layout],
                            [12, 8, 60, 10])

    missed = [row for row in rows if row["failed"]]
    if missed:
        lines += heading("Rows not met")
        lines += ["Each row below is missed or has no figure in this run. The reason is the one that the run's "
                  "pending list gave.", ""]
        lines += list_table(["Row", "Sign-off", "Reason"],
                            [[row["name"], row["text"], row["pending"] or "not on the pending list"] for row in missed],
                            [14, 36, 50])

    if sweep is not None:
        lines += [".. model-losses", ""]
        lines += [f"Energies are booked by the model over the whole charge, from the {sweep_run}. The tank and diode "
                  "column is the rest of the loss, in the inductor's DCR and winding shunt, the capacitor's ESR and "
                  "the body diodes.", ""]
        lines += loss_lines(sweep, corners)
    Path(out).write_text("\n".join(lines).rstrip() + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/datasheet.py")
    parser.add_argument("--signoff", required=True, help="folder that holds each configuration's run folder")
    parser.add_argument("--run", required=True, help="name of the run, e.g. 'CI run of 8c02cfa'")
    parser.add_argument("--configs", nargs="+", default=["signoff/divrise.toml", "signoff/stage.toml"])
    parser.add_argument("--sweep", help="the sweep's efficiency.csv, for the model's loss split")
    parser.add_argument("--sweep-run", help="name of the sweep's run")
    parser.add_argument("--out", default="doc/results.rst")
    arguments = parser.parse_args(argv)
    if bool(arguments.sweep) != bool(arguments.sweep_run):
        parser.error("--sweep and --sweep-run go together")

    try:
        configs = []
        for path in arguments.configs:
            folder = Path(arguments.signoff) / Path(path).stem
            print(f"datasheet: reading {folder} for {path}", flush=True)
            configs.append(configuration_rows(path, folder))
        sweep = read_sweep(arguments.sweep) if arguments.sweep else None
        if sweep is not None:
            print(f"datasheet: reading {arguments.sweep}", flush=True)
        write_results(configs, arguments.run, arguments.out, sweep, arguments.sweep_run)
    except (ResultsError, OSError, KeyError) as error:
        print(f"Error: {error}")
        return 1
    rows = sum(len(config["rows"]) for config in configs)
    print(f"datasheet: wrote {arguments.out}, {rows} rows from the {arguments.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
