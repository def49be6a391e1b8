#!/usr/bin/env python3
# Parallel finger merge

import argparse
import re
import sys
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)

# Parameters that add up when fingers merge, each with its drain or source partner
SUMMED = ("w", "nf", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(Exception):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    scale = SCALE[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


def written(value):
    if value == int(value) and abs(value) < 1e9:
        return str(int(value))
    return f"{value:.10g}"


def logical_lines(text, source):
    lines = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{line_number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((line_number, line.rstrip()))
    return lines


def device(line, where):
    words = line.split()
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if first < 3:
        raise NetlistError(f"{where}: instance with no nets or model: {line}")
    nets, model = words[1:first - 1], words[first - 1]
    if "fet" not in model.lower():
        raise NetlistError(f"{where}: {words[0]} is no MOS ({model})")
    if len(nets) != 4:
        raise NetlistError(f"{where}: MOS {words[0]} has {len(nets)} nets, not 4")

    parameters = {}
    for word in words[first:]:
        key, _, value = word.partition("=")
        if not key or not value:
            raise NetlistError(f"{where}: parameter {word!r} of {words[0]} is not key=value")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{where}: MOS {words[0]} has no {key}")
    for key in (*SUMMED, "l"):
        if key in parameters:
            try:
                number(parameters[key])
            except ValueError:
                raise NetlistError(f"{where}: {key}={parameters[key]} of {words[0]} is no number") from None

    drain, gate, source, body = nets
    return {"name": words[0], "drain": drain, "gate": gate, "source": source, "body": body, "model": model,
            "parameters": parameters, "line": line}


def group_key(scope, mos):
    # Key on every parameter that does not add up, so fingers merge only when L, model and the rest agree.
    fixed = tuple(sorted((key, number(value) if key == "l" else value)
                         for key, value in mos["parameters"].items() if key not in SUMMED))
    return (scope, frozenset((mos["drain"], mos["source"])), mos["gate"], mos["body"], mos["model"].lower(), fixed)


def merged_line(members):
    head = members[0]
    totals = dict.fromkeys(SUMMED, 0.0)
    for mos in members:
        flipped = mos["drain"] != head["drain"]
        for key in SUMMED:
            if key == "nf":
                totals[key] += number(mos["parameters"].get("nf", "1"))
                continue
            partner = SWAPPED.get(key, key) if flipped else key
            totals[key] += number(mos["parameters"].get(partner, "0"))

    parameters = dict(head["parameters"])
    for key in SUMMED:
        if key in parameters or key in ("w", "nf"):
            parameters[key] = written(totals[key])
    nets = " ".join((head["drain"], head["gate"], head["source"], head["body"]))
    text = " ".join(f"{key}={value}" for key, value in parameters.items())
    return f"{head['name']} {nets} {head['model']} {text}", totals


def merge(text, source="netlist"):
    lines = logical_lines(text, source)
    if not any(line.lower().startswith(".subckt") for _, line in lines):
        raise NetlistError(f"{source}: no .subckt")

    # Read every line and group the MOS instances
    scope, entries, groups, capacitance, capacitors = None, [], {}, 0.0, 0
    for line_number, line in lines:
        where = f"{source}:{line_number}"
        word = line.split()[0].lower() if line.strip() else ""
        if word == ".subckt":
            if scope is not None:
                raise NetlistError(f"{where}: .subckt inside {scope}")
            scope = line.split()[1]
        elif word == ".ends":
            if scope is None:
                raise NetlistError(f"{where}: .ends with no .subckt")
            scope = None
        elif word and not word.startswith(("*", "$")) and scope is None and not word.startswith("."):
            raise NetlistError(f"{where}: element outside a subcircuit: {line}")

        mos = device(line, where) if word.startswith("x") else None
        if mos is None:
            if word.startswith("c"):
                fields = line.split()
                try:
                    capacitance += number(fields[3])
                except (IndexError, ValueError):
                    raise NetlistError(f"{where}: capacitor with no value: {line}") from None
                capacitors += 1
            elif word and not word.startswith(("*", "$", ".", "r")):
                raise NetlistError(f"{where}: element that is not MOS, C or R: {line}")
            entries.append(line)
            continue

        key = group_key(scope, mos)
        if key not in groups:
            groups[key] = []
            entries.append(key)
        groups[key].append(mos)
    if scope is not None:
        raise NetlistError(f"{source}: .subckt {scope} has no .ends")
    if not groups:
        raise NetlistError(f"{source}: no MOS instances")

    # Write one device for each group, where its first finger stood
    output, report = [], []
    for entry in entries:
        if isinstance(entry, str):
            output.append(entry)
            continue
        members = groups[entry]
        if len(members) == 1:
            output.append(members[0]["line"])
            continue
        line, totals = merged_line(members)
        output.append(line)
        widths = {round(number(mos["parameters"]["w"]) / number(mos["parameters"].get("nf", "1")), 6)
                  for mos in members}
        report.append((members[0], len(members), totals, sorted(widths)))

    summary = {"devices_in": sum(len(members) for members in groups.values()), "devices_out": len(groups),
               "capacitors": capacitors, "capacitance": capacitance}
    return output, report, summary


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge parallel MOS fingers of an extracted netlist.")
    parser.add_argument("netlist", type=Path, help="flat extracted netlist")
    parser.add_argument("output", type=Path, help="merged netlist to write")
    args = parser.parse_args(argv)

    # Read and merge
    try:
        text = args.netlist.read_text()
        lines, report, summary = merge(text, str(args.netlist))
    except (OSError, UnicodeDecodeError) as error:
        print(f"merge_fingers: cannot read {args.netlist}: {error}", file=sys.stderr)
        return 1
    except NetlistError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1

    # Report each merge
    for head, count, totals, widths in report:
        each = ", ".join(written(width) for width in widths)
        print(f"merged {count} fingers into {head['name']} {head['model']} l={head['parameters']['l']} "
              f"({head['drain']} {head['gate']} {head['source']} {head['body']}): "
              f"w={written(totals['w'])} nf={written(totals['nf'])}, finger w {each}")
    print(f"{summary['devices_in']} MOS in, {summary['devices_out']} out; "
          f"{summary['capacitors']} capacitors kept, {summary['capacitance'] * 1e15:.1f} fF")

    # Write with a generated header
    header = [f"* Generated by scripts/merge_fingers.py from {args.netlist}, parallel MOS fingers merged",
              "* Rebuild it with make rather than editing it"]
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text("\n".join(header + lines) + "\n")
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
