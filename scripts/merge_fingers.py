#!/usr/bin/env python3
"""Merge the fingers of an extracted netlist into one device each."""

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "as", "ad", "ps", "pd")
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


def merge(text):
    """The netlist with parallel fingers of each MOS merged, and the device counts before and after."""
    out = []
    groups = {}
    order = []
    before = 0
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
            out.extend(merged_lines(groups, order))
            groups, order = {}, []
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
        before += 1
        drain, gate, source, bulk = nodes
        key = (model.lower(), gate, bulk, frozenset((drain, source)), parameters.get("l"))
        if key not in groups:
            groups[key] = {"name": name, "nodes": nodes, "model": model, "fingers": 0,
                           "sums": dict.fromkeys(SUMMED, 0.0), "other": {}}
            order.append(key)
        group = groups[key]
        flipped = drain != group["nodes"][0]
        for parameter in SUMMED:
            if parameter not in parameters:
                raise NetlistError(f"{name}: no {parameter}")
            target = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}.get(parameter, parameter) if flipped else parameter
            group["sums"][target] += value(parameters[parameter])
        group["fingers"] += int(value(parameters.get("ng", "1")))
        for key_name, text_value in parameters.items():
            if key_name not in SUMMED and key_name != "ng":
                group["other"].setdefault(key_name, text_value)
    if inside:
        raise NetlistError("no .ends")
    after = sum(1 for line in out if line.lstrip().lower().startswith("x")
                and split_instance(line.strip())[2].lower() in MOS_MODELS)
    return "\n".join(out) + "\n", before, after


def merged_lines(groups, order):
    lines = []
    for key in order:
        group = groups[key]
        sums = group["sums"]
        fields = [group["name"], *group["nodes"], group["model"]]
        fields += [f"{name}={sums[name]:.6g}" for name in SUMMED]
        fields.append(f"ng={group['fingers']}")
        fields += [f"{name}={text}" for name, text in group["other"].items()]
        lines.append(" ".join(fields))
    return lines


def main():
    if len(sys.argv) != 3:
        raise NetlistError("usage: merge_fingers.py EXTRACTED MERGED")
    source, target = sys.argv[1:]
    print(f"merge_fingers: reading {source}", file=sys.stderr)
    with open(source) as handle:
        text, before, after = merge(handle.read())
    if before == 0:
        raise NetlistError(f"{source}: no MOS device found")
    with open(target, "w") as handle:
        handle.write(text)
    print(f"merge_fingers: {before} MOS fingers merged into {after} devices in {target}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
