import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lna.floorplan import number  # noqa: E402

MOS = re.compile(r"^(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.IGNORECASE)
TERMINALS = ("ad", "as", "pd", "ps")
CARD_PARTS = ("poly", "contacts")  # what the RF card computes for one device by itself
GATES = ("rdrawn_gate_m1", "rdrawn_gate_m2")


def parameters(text):
    values = {}
    for word in text.split("$")[0].split():
        key, equals, value = word.partition("=")
        if not equals or not value:
            raise ValueError(f"not a parameter: {word!r}")
        values[key.lower()] = value
    return values


def devices(lines):
    for index, line in enumerate(lines):
        found = MOS.match(line)
        if found:
            name, drain, gate, source, bulk, model, rest = found.groups()
            yield index, dict(name=name, drain=drain, gate=gate, source=source, bulk=bulk,
                              model=model.lower(), parameters=parameters(rest))


def subcircuit(text, cell):
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise ValueError("continuation lines are not handled")
    start = next((i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise ValueError(f"no subcircuit {cell}")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].lower().split()[:1] in ([".ends"], [".subckt"])), None)
    if end is None or not lines[end].lower().startswith(".ends"):
        raise ValueError(f"subcircuit {cell} has no .ends")
    return lines, start, end


def drawn_units(schematic, cell):
    """The schematic's repeated multi-finger instances, by gate net, in schematic order."""
    lines, start, end = subcircuit(schematic, cell)
    units = {}
    for _, device in devices(lines[start + 1:end]):
        fingers = int(number(device["parameters"].get("ng", "1")))
        if fingers < 2:
            continue
        key = device["gate"].lower()
        shape = (device["drain"].lower(), device["source"].lower(), device["bulk"].lower(), device["model"],
                 number(device["parameters"]["w"]), number(device["parameters"]["l"]), fingers)
        unit = units.setdefault(key, dict(shape=shape, names=[]))
        if unit["shape"] != shape:
            raise ValueError(f"{device['name']}: unlike the other units on gate {key}")
        unit["names"].append(device["name"])
    if not units:
        raise ValueError(f"no multi-finger device in {cell}")
    return units


def oriented(finger, drain, source):
    """A finger's terminals turned to the unit's drain and source."""
    nets = (finger["drain"].lower(), finger["source"].lower())
    values = {key: number(finger["parameters"][key]) for key in TERMINALS}
    if nets == (drain, source):
        return values
    if nets == (source, drain):
        return {"ad": values["as"], "as": values["ad"], "pd": values["ps"], "ps": values["pd"]}
    raise ValueError(f"{finger['name']}: nets {nets} are not the unit's {drain} and {source}")


def close(a, b):
    return abs(a - b) <= 1e-9 * max(abs(a), abs(b), 1e-30)


def regroup(extracted, schematic, cell="lna_core"):
    """Fingers of each drawn device dealt into the schematic's units, one ng = N device a unit.

    Every finger of a device shares its four nets with the others, so the unit a finger joins
    changes nothing but the unit's diffusion areas and perimeters. The fingers are sorted by
    their terminals and dealt in turn, which gives each unit the same mix of outer and inner
    strips, and every unit must then sum to the same terminals.
    """
    units = drawn_units(schematic, cell)
    lines, start, end = subcircuit(extracted, cell)
    body = lines[start + 1:end]

    groups = {gate: [] for gate in units}
    first = {}
    for index, finger in devices(body):
        gate = finger["gate"].lower()
        if gate not in units:
            continue
        drain, source, bulk, model, width, length, count = units[gate]["shape"]
        if finger["bulk"].lower() != bulk or finger["model"] != model:
            raise ValueError(f"{finger['name']}: bulk or model differs from the units on {gate}")
        if "ng" in finger["parameters"] or "m" in finger["parameters"]:
            raise ValueError(f"{finger['name']}: not a single finger")
        if not close(number(finger["parameters"]["w"]) * count, width):
            raise ValueError(f"{finger['name']}: finger width times {count} is not the unit's {width:g}")
        if not close(number(finger["parameters"]["l"]), length):
            raise ValueError(f"{finger['name']}: length differs from the unit's")
        groups[gate].append((index, finger))
        first.setdefault(gate, index)

    replaced = {}
    for gate, unit in units.items():
        drain, source, bulk, model, width, length, count = unit["shape"]
        names = unit["names"]
        found = groups[gate]
        if len(found) != count * len(names):
            raise ValueError(f"gate {gate}: {len(found)} fingers for {len(names)} units of {count}")
        others = [{key: value for key, value in finger["parameters"].items() if key not in TERMINALS + ("w", "l")}
                  for _, finger in found]
        extra = others[0]
        for (_, finger), own in zip(found, others):
            if own != extra:
                raise ValueError(f"{finger['name']}: parameters differ from the other fingers on {gate}")

        terminals = sorted((tuple(oriented(finger, drain, source)[key] for key in TERMINALS), finger["name"])
                           for _, finger in found)
        dealt = [terminals[k::len(names)] for k in range(len(names))]
        sums = [[sum(item[0][i] for item in share) for i in range(len(TERMINALS))] for share in dealt]
        for share in sums[1:]:
            if not all(close(a, b) for a, b in zip(share, sums[0])):
                raise ValueError(f"gate {gate}: the units' diffusion terminals differ, {sums[0]} against {share}")

        text = " ".join(f"{key}={value}" for key, value in extra.items())
        shared = " ".join(f"{key}={value * (1e12 if key[0] == 'a' else 1e6):.6g}{'p' if key[0] == 'a' else 'u'}"
                          for key, value in zip(TERMINALS, sums[0]))
        replaced[gate] = [f"{name} {drain} {gate} {source} {bulk} {model} w={width * 1e6:.6g}u "
                          f"l={length * 1e6:.6g}u ng={count} {shared} {text}".rstrip() for name in names]

    skipped = {index for found in groups.values() for index, _ in found}
    inside = []
    for index, line in enumerate(body):
        for gate, at in first.items():
            if index == at:
                inside.extend(replaced[gate])
        if index not in skipped:
            inside.append(line)
    return "\n".join(lines[:start + 1] + inside + lines[end:]) + "\n"


def card_wiring(text):
    """The wiring include with each drawn gate resistance cut to the part outside one device."""
    values, parts = None, {}
    for line in text.splitlines():
        if line.startswith(".param"):
            values = dict(word.split("=", 1) for word in line.split()[1:])
        found = re.match(r"^\*\s*(rdrawn_gate_m[12]):\s*(.*)$", line)
        if found:
            pieces = {}
            for item in found.group(2).split(","):
                name, _, value = item.strip().rpartition(" ")
                pieces[name] = number(value)
            parts[found.group(1)] = pieces
    if values is None:
        raise ValueError("no .param line")
    lines = []
    for gate in GATES:
        if gate not in values or gate not in parts:
            raise ValueError(f"no value or parts for {gate}")
        total = number(values[gate])
        missing = [name for name in CARD_PARTS if name not in parts[gate]]
        if missing or len(parts[gate]) <= len(CARD_PARTS):
            raise ValueError(f"{gate}: parts {sorted(parts[gate])} lack {missing or 'the wiring'}")
        if abs(sum(parts[gate].values()) - total) > 2e-3 * total:
            raise ValueError(f"{gate}: parts add to {sum(parts[gate].values()):.4g}, not {total:.4g}")
        outside = total - sum(parts[gate][name] for name in CARD_PARTS)
        values[gate] = f"{outside:.4g}"
        lines.append(f"* {gate}: {total:.4g} drawn, less {' and '.join(CARD_PARTS)} that the card computes")
    return "\n".join([".param " + " ".join(f"{key}={value}" for key, value in values.items()), *lines]) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--wiring")
    parser.add_argument("--wiring-out")
    args = parser.parse_args()
    if bool(args.wiring) != bool(args.wiring_out):
        parser.error("--wiring and --wiring-out go together")

    result = regroup(Path(args.netlist).read_text(), Path(args.schematic).read_text())
    header = f"* Generated by scripts/regroup_fingers.py from {Path(args.netlist).name} and {Path(args.schematic).name}\n"
    Path(args.out).write_text(header + result)
    print(f"{args.out}: {sum(1 for _ in devices(result.splitlines()))} MOS devices")

    if args.wiring:
        text = card_wiring(Path(args.wiring).read_text())
        header = f"* Generated by scripts/regroup_fingers.py from {Path(args.wiring).name}\n"
        Path(args.wiring_out).write_text(header + text)


if __name__ == "__main__":
    sys.exit(main())
