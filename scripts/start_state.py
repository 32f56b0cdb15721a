#!/usr/bin/env python3
"""Start state of a channel-level run: bias node and divider ring."""

import re
import sys

RAILS = 8
VBN_MIN = 0.3
VBN_SETTLED = 0.05
RAIL_LEVEL = 0.2
LINE = re.compile(r"^\s*(start_vbn_v|end_vbn_v|start_vdd_v|start_park_v|start_rail[0-7])\s*=\s*(\S+)\s*$")

# Park stops the ring with latch 0/4 low on both sides and latch 1/5 held low
PARK_RAILS = [1, 0, 0, 0, 1, 1, 1, 1]


class StartError(Exception):
    pass


def read_log(text):
    """Start-state values echoed by the deck, each exactly once."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, number = match.groups()
        if name in values:
            raise StartError(f"{name} printed twice")
        try:
            values[name] = float(number)
        except ValueError:
            raise StartError(f"{name} is not a number: {number!r}") from None
    needed = ["start_vbn_v", "end_vbn_v", "start_vdd_v", "start_park_v"] + [f"start_rail{k}" for k in range(RAILS)]
    missing = [name for name in needed if name not in values]
    if missing:
        raise StartError("start state not printed: " + ", ".join(missing))
    return values


def rail_bits(rails, vdd):
    """Rails as bits, or an error when a rail sits between the levels."""
    bits = []
    for k, level in enumerate(rails):
        if level > (1 - RAIL_LEVEL) * vdd:
            bits.append(1)
        elif level < RAIL_LEVEL * vdd:
            bits.append(0)
        else:
            raise StartError(f"rail r{k} starts at {level:.3f} V, between the logic levels")
    return bits


def park_state(rails, vdd):
    """Rails of a parked start, or an error when they differ from the stopped ring."""
    bits = rail_bits(rails, vdd)
    if bits != PARK_RAILS:
        raise StartError(f"parked ring starts in {bits}, not in the stopped state {PARK_RAILS}")
    return bits


def ring_state(rails, vdd):
    """Rails of a running ring, or an error when a latch has equal rails or the pattern is not a Johnson state."""
    bits = rail_bits(rails, vdd)
    for k in range(RAILS // 2):
        if bits[k] == bits[k + RAILS // 2]:
            raise StartError(f"latch rails r{k} and r{k + RAILS // 2} start equal")
    # Rails rise in slot order, so the first half is a thermometer code of the Johnson ring
    first = bits[: RAILS // 2]
    edges = sum(first[k] != first[k + 1] for k in range(len(first) - 1))
    if edges > 1:
        raise StartError(f"ring starts in {first}, which the divider never holds")
    return bits


def check(text):
    """Checked start state, as figures to print."""
    values = read_log(text)
    vdd = values["start_vdd_v"]
    if not 0.9 < vdd < 1.5:
        raise StartError(f"supply starts at {vdd:.3f} V")
    vbn = values["start_vbn_v"]
    if vbn < VBN_MIN:
        raise StartError(f"bias starts off, vbn = {vbn:.3f} V")
    if abs(vbn - values["end_vbn_v"]) > VBN_SETTLED:
        raise StartError(f"bias starts at {vbn:.3f} V and ends at {values['end_vbn_v']:.3f} V")
    rails = [values[f"start_rail{k}"] for k in range(RAILS)]
    park = values["start_park_v"]
    if park > (1 - RAIL_LEVEL) * vdd:
        bits = park_state(rails, vdd)
    elif park < RAIL_LEVEL * vdd:
        bits = ring_state(rails, vdd)
    else:
        raise StartError(f"park starts at {park:.3f} V, between the logic levels")
    return {
        "start_vbn_v": vbn,
        "start_parked": int(park > vdd / 2),
        "start_ring": int("".join(map(str, bits[: RAILS // 2])), 2),
    }


def main():
    path = sys.argv[1]
    print(f"start_state: reading {path}", file=sys.stderr)
    with open(path) as handle:
        result = check(handle.read())
    for name, value in result.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (StartError, OSError, IndexError) as error:
        print(f"start_state: {error}", file=sys.stderr)
        sys.exit(1)
