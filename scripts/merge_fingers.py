#!/usr/bin/env python3
"""Merge the fingers of an extracted netlist into one device each."""

import argparse
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
AREAS = ("as", "ad", "ps", "pd")
REQUIRED = ("w", "l") + AREAS
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale suffix."""
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    number, suffix = match.groups()
    return float(number) * SCALE.get((suffix or "").lower(), 1.0)


def logical_lines(text):
    """Lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation before any line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def split_instance(line):
    """Name, nodes, model and parameters of an X line."""
    tokens = line.split()
    parameters = {}
    plain = []
    for token in tokens[1:]:
        if "=" in token:
            key, _, text = token.partition("=")
            parameters[key.lower()] = text
        elif parameters:
            raise NetlistError(f"node after a parameter: {line!r}")
        else:
            plain.append(token)
    if len(plain) < 2:
        raise NetlistError(f"instance without nodes or model: {line!r}")
    return tokens[0], plain[:-1], plain[-1], parameters


def rf_mode(nodes, parameters):
    """True for a MOS capacitor or a device of 1 um length or more, which needs the kit's NQS model."""
    drain, _, source, _ = nodes
    return drain == source or value(parameters.get("l", "0")) >= 1e-6


def device_line(name, nodes, model, parameters):
    return " ".join([name, *nodes, model] + [f"{key}={text}" for key, text in parameters.items()])


def mos_lines(text, handle, finish=list):
    """Every line passed through, each MOS in a subcircuit replaced by handle(name, nodes, model, parameters)
    and the lines of finish() put before each .ends."""
    out = []
    inside = False
    for line in logical_lines(text):
        stripped = line.strip()
        lower = stripped.lower()
        if lower.startswith(".subckt"):
            if inside:
                raise NetlistError("nested .subckt")
            inside = True
            out.append(line)
            continue
        if lower.startswith(".ends"):
            if not inside:
                raise NetlistError(".ends without .subckt")
            out.extend(finish())
            inside = False
            out.append(line)
            continue
        if not stripped or stripped.startswith("*") or not lower.startswith("x"):
            out.append(line)
            continue
        name, nodes, model, parameters = split_instance(stripped)
        if model.lower() not in MOS_MODELS:
            out.append(line)
            continue
        if len(nodes) != 4:
            raise NetlistError(f"{name}: a MOS needs four nodes")
        for parameter in REQUIRED:
            if parameter not in parameters:
                raise NetlistError(f"{name}: no {parameter}")
        out.extend(handle(name, nodes, model, parameters))
    if inside:
        raise NetlistError("no .ends")
    return out


def merge(text):
    """The netlist with parallel fingers of each MOS merged, and the device counts before and after.

    A merged device is one finger with m copies, because the kit scales parts of its model with ng
    (the outer fringe capacitance cfrw is divided by ng), so w=250u ng=50 is not fifty 5 um fingers.
    """
    groups = {}
    order = []
    counts = {"before": 0, "after": 0}

    def finish():
        lines = [merged_line(groups[key]) for key in order]
        counts["after"] += len(lines)
        groups.clear()
        order.clear()
        return lines

    def handle(name, nodes, model, parameters):
        counts["before"] += 1
        drain, gate, source, bulk = nodes
        width = value(parameters["w"])
        fingers = value(parameters.get("ng", "1"))
        copies = value(parameters.get("m", "1"))
        given = value(parameters["as"]) > 1e-50
        # Keep a finger apart when the kit would clip its STI edge below zero, since a sum would not.
        if given and min(value(parameters["ps"]), value(parameters["pd"])) < width / fingers:
            counts["after"] += 1
            return [device_line(name, nodes, model, parameters)]
        key = (model.lower(), gate, bulk, frozenset((drain, source)), parameters.get("l"),
               width, fingers, given, parameters.get("rfmode", "0"))
        if key not in groups:
            groups[key] = {"name": name, "nodes": nodes, "model": model, "copies": 0.0,
                           "sums": dict.fromkeys(AREAS, 0.0), "other": {}}
            order.append(key)
        group = groups[key]
        flipped = drain != group["nodes"][0]
        for parameter in AREAS:
            target = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[parameter] if flipped else parameter
            group["sums"][target] += copies * value(parameters[parameter])
        group["copies"] += copies
        for key_name, text_value in parameters.items():
            if key_name not in AREAS and key_name != "m":
                group["other"].setdefault(key_name, text_value)
        return []

    out = mos_lines(text, handle, finish)
    return "\n".join(out) + "\n", counts["before"], counts["after"]


def merged_line(group):
    """One finger of the group with its mean areas and perimeters, and m for the count."""
    copies = group["copies"]
    fields = [group["name"], *group["nodes"], group["model"]]
    fields += [f"{name}={text}" for name, text in group["other"].items()]
    fields += [f"{name}={group['sums'][name] / copies:.9g}" for name in AREAS]
    fields.append(f"m={copies:g}")
    return " ".join(fields)


def with_rf_mode(text):
    """The netlist with rfmode=1 on every MOS capacitor and every device of 1 um length or more."""
    def handle(name, nodes, model, parameters):
        if rf_mode(nodes, parameters):
            parameters = {**parameters, "rfmode": "1"}
        return [device_line(name, nodes, model, parameters)]
    return "\n".join(mos_lines(text, handle)) + "\n"


def renamed(text, name):
    """The netlist with its one subcircuit called name."""
    out = []
    subcircuits = 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise NetlistError(".subckt without a name")
            subcircuits += 1
            line = " ".join([fields[0], name, *fields[2:]])
        elif fields and fields[0].lower() == ".ends":
            line = f".ends {name}"
        out.append(line)
    if subcircuits != 1:
        raise NetlistError(f"{subcircuits} subcircuits where one was expected")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Merge the fingers of an extracted netlist.")
    parser.add_argument("extracted")
    parser.add_argument("target")
    parser.add_argument("--apart", action="store_true", help="keep the fingers apart, only set rfmode")
    parser.add_argument("--name", help="rename the subcircuit")
    args = parser.parse_args()
    print(f"merge_fingers: reading {args.extracted}", file=sys.stderr)
    with open(args.extracted) as handle:
        source = handle.read()
    text = with_rf_mode(source)
    rf_devices = sum(1 for line in text.splitlines() if "rfmode=1" in line)
    if args.apart:
        before = after = sum(1 for line in logical_lines(text) if line.lstrip().lower().startswith("x")
                             and split_instance(line.strip())[2].lower() in MOS_MODELS)
    else:
        text, before, after = merge(text)
    if before == 0:
        raise NetlistError(f"{args.extracted}: no MOS device found")
    if args.name:
        text = renamed(text, args.name)
    with open(args.target, "w") as handle:
        handle.write(text)
    how = "kept apart" if args.apart else f"merged into {after} devices"
    print(f"merge_fingers: {before} MOS fingers {how} in {args.target}, rfmode=1 on {rf_devices} fingers",
          file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
