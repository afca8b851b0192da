import math

import numpy as np


def write_table(path, names, rows, digits=9):
    """A table as ngspice's wrdata writes it, a line of names and then one line of numbers a point."""
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{number:.{digits}e}" for number in row) + "\n")


def two_pole_loop(dc_gain, first, second, frequency):
    s = 2j * math.pi * np.asarray(frequency)
    return dc_gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def two_pole_margin(dc_gain, first, second):
    """Phase margin and unity crossover of a two-pole loop, the crossover found by bisection."""
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = dc_gain / math.sqrt((1 + (middle / first) ** 2) * (1 + (middle / second) ** 2))
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second)), low
