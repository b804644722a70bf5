#!/usr/bin/env python3
"""Bow of the string's tap table under a sheet-resistance gradient across the drawn array.

Every unit is scaled by 1 + gradient * (coordinate - centre) / span, with the centre and span of
the unit centres along that axis, taken from the placement of draw_string.py. Each series element
is the parallel value of its units, the taps are the running sums of the elements with both ends
held at 2.4 V apart, and the bow is the largest change of a tap against the uniform string.
"""

import argparse
import sys

import draw_string
import gen_string

SPAN_MV = 2400.0


def tap_levels(chain, resistance):
    """Tap name: level as a fraction of the span, for units of the given resistances."""
    if not chain:
        raise ValueError("empty segment list")
    elements = []
    for _, _, high, units in chain:
        if not units:
            raise ValueError(f"element ending on {high} has no units")
        elements.append((high, 1.0 / sum(1.0 / resistance[unit] for unit in units)))
    total = sum(value for _, value in elements)
    levels, running = {chain[0][1]: 0.0}, 0.0
    for high, value in elements:
        running += value
        if not high.startswith("n"):
            levels[high] = running / total
    return levels


def scaled(positions, axis, gradient):
    """Unit resistances under a linear gradient along axis 0 (x) or 1 (y)."""
    values = [position[axis] for position in positions.values()]
    centre = (max(values) + min(values)) / 2
    span = max(values) - min(values)
    if span == 0:
        return {unit: 1.0 for unit in positions}
    return {unit: 1.0 + gradient * (position[axis] - centre) / span for unit, position in positions.items()}


def shifts(chain, positions, axis, gradient=0.01):
    """Change of every tap in mV against the uniform string."""
    missing = [unit for element in chain for unit in element[3] if unit not in positions]
    if missing:
        raise ValueError(f"no position for units {missing[:5]}")
    uniform = tap_levels(chain, {unit: 1.0 for unit in positions})
    graded = tap_levels(chain, scaled(positions, axis, gradient))
    return {name: (graded[name] - uniform[name]) * SPAN_MV for name in uniform}


def bow(chain, positions, axis, gradient=0.01):
    """Largest change of a tap in mV, with the tap where it falls and its sign."""
    moves = shifts(chain, positions, axis, gradient)
    name = max(moves, key=lambda tap: abs(moves[tap]))
    return abs(moves[name]), name, moves[name]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gradient", type=float, default=0.01, help="relative change across the array")
    parser.add_argument("--columns", type=int, default=draw_string.COLUMNS)
    arguments = parser.parse_args()
    chain = gen_string.elements()
    positions = draw_string.unit_positions(arguments.columns)
    for axis, name in ((0, "x"), (1, "y")):
        size, tap, signed = bow(chain, positions, axis, arguments.gradient)
        print(f"bow_{name}_mv {size:.3f} at {tap} ({signed:+.3f} mV) for {arguments.gradient * 100:g}% in {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
