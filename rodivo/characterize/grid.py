SLEWS = [0.01e-9, 0.03e-9, 0.07e-9, 0.15e-9, 0.3e-9]
LOADS = [0.5e-15, 2e-15, 5e-15, 12e-15, 30e-15]
CONSTRAINT_SLEWS = [0.01e-9, 0.07e-9, 0.3e-9]
PULSE_SLEWS = CONSTRAINT_SLEWS
INPUT_ENERGY_SLEWS = CONSTRAINT_SLEWS

# a table point that lies further than this from the line through its neighbours, as a share of its
# value plus a quarter of its slew and 2 ps, gets a new point on each side
BEND = 0.1
MOST_POINTS = 7


def bend(values, axis_values, slews, index):
    low, middle, high = (axis_values[index - 1], axis_values[index], axis_values[index + 1])
    line = values[index - 1] + (values[index + 1] - values[index - 1]) * (middle - low) / (high - low)
    return abs(values[index] - line) / (abs(values[index]) + slews[index] / 4 + 2e-12)


def added_points(tables, slews, loads):
    """(new slews, new loads): midpoints on each side of the sharpest bend along each axis, where it passes BEND."""
    found = {"slew": (0.0, None), "load": (0.0, None)}
    for table in tables:
        for row, slew in enumerate(slews):
            for index in range(1, len(loads) - 1):
                sharpest = bend(table[row], loads, [slew] * len(loads), index)
                if sharpest > found["load"][0]:
                    found["load"] = (sharpest, index)
        for column in range(len(loads)):
            values = [table[row][column] for row in range(len(slews))]
            for index in range(1, len(slews) - 1):
                sharpest = bend(values, slews, slews, index)
                if sharpest > found["slew"][0]:
                    found["slew"] = (sharpest, index)
    new = {}
    for axis, values in (("slew", slews), ("load", loads)):
        sharpest, index = found[axis]
        points = []
        if sharpest > BEND and len(values) + 2 <= MOST_POINTS:
            points = [(values[index - 1] + values[index]) / 2, (values[index] + values[index + 1]) / 2]
        new[axis] = points
    return sorted(new["slew"]), sorted(new["load"])
