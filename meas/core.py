import math

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A name given twice in a row is a complex vector (real, then imaginary part).
    """
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed row ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")

    table = {"scale": data[:, 0]}
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def column(table, name, path=""):
    if name not in table:
        raise MeasureError(f"{path}: no vector {name}")
    return table[name]


def bandwidth_3db(frequency, response):
    """First frequency at which |response| falls 3 dB below its low-frequency value."""
    magnitude = 20 * np.log10(np.abs(response))
    limit = magnitude[0] - 3.0
    below = np.nonzero(magnitude < limit)[0]
    if len(below) == 0:
        raise MeasureError("response never falls 3 dB within the sweep")
    k = below[0]
    if k == 0:
        raise MeasureError("response starts below its own reference")
    fraction = (magnitude[k - 1] - limit) / (magnitude[k - 1] - magnitude[k])
    log_f = math.log10(frequency[k - 1]) + fraction * (math.log10(frequency[k]) - math.log10(frequency[k - 1]))
    return 10 ** log_f


def loop_gain(return_voltage, forward_voltage, return_current, forward_current):
    """Loop gain from double injection at one break point.

    The voltage run gives the node voltages on both sides of the series source (forward side = the input of
    the amplifier, return side = the node that the loop drives). The current run gives the currents that
    leave the injection node into either side. With Tv = -v_return / v_forward and
    Ti = i_return / i_forward, T = (Tv Ti - 1) / (Tv + Ti + 2), positive at low frequency for negative
    feedback.
    """
    tv = -np.asarray(return_voltage) / np.asarray(forward_voltage)
    ti = np.asarray(return_current) / np.asarray(forward_current)
    return (tv * ti - 1) / (tv + ti + 2)


def unity_crossing(frequency, magnitude):
    """Index k and fraction of the first fall of magnitude through 1 (between points k - 1 and k), and its frequency."""
    if magnitude[0] <= 1:
        raise MeasureError("response starts at or below unity")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("response never falls through unity within the sweep")
    k = below[0]
    fraction = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossing = math.exp(math.log(frequency[k - 1]) + fraction * (math.log(frequency[k]) - math.log(frequency[k - 1])))
    return k, fraction, crossing


def unity_frequency(frequency, response):
    """First frequency at which |response| falls through 1."""
    return unity_crossing(frequency, np.abs(response))[2]


def phase_margin(frequency, loop):
    """Phase margin and crossover frequency of a loop gain that is positive at low frequency."""
    loop = np.asarray(loop)
    if loop[0].real <= 0:
        raise MeasureError("loop gain is not positive at low frequency: the feedback is not negative")
    k, fraction, crossing = unity_crossing(frequency, np.abs(loop))
    phase = np.unwrap(np.angle(loop))
    return 180.0 + math.degrees(phase[k - 1] + fraction * (phase[k] - phase[k - 1])), crossing


def settling_time(time, signal, final, band, start):
    """Time from start until signal stays within final ± band; None if it ends outside the band."""
    time = np.asarray(time)
    signal = np.asarray(signal)
    if band <= 0:
        raise MeasureError("settling band must be positive")
    if start < time[0] or start > time[-1]:
        raise MeasureError("settling start lies outside the record")
    after = time >= start
    outside = np.nonzero(after & (np.abs(signal - final) > band))[0]
    if abs(signal[-1] - final) > band:
        return None
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    # interpolate the last exit from the band
    edge = final + math.copysign(band, signal[k] - final)
    fraction = (signal[k] - edge) / (signal[k] - signal[k + 1])
    return time[k] + fraction * (time[k + 1] - time[k]) - start


def slew_rate(time, signal, initial, final):
    """Mean slope between 20 % and 80 % of a step from initial to final, positive for either direction."""
    span = final - initial
    if abs(span) < 1e-9:
        raise MeasureError("the step has no amplitude")
    progress = (np.asarray(signal) - initial) / span
    low = np.nonzero(progress > 0.2)[0]
    high = np.nonzero(progress > 0.8)[0]
    if len(low) == 0 or len(high) == 0:
        raise MeasureError("the step never reaches 80 % of its amplitude")
    return 0.6 * abs(span) / (time[high[0]] - time[low[0]])


def gain_error_pct(input_high, output_high, input_low, output_low, nominal=2.0):
    """Static gain error from two settled points, so that offset cancels."""
    swing = input_high - input_low
    if abs(swing) < 1e-6:
        raise MeasureError("the two input points are equal")
    gain = (output_high - output_low) / swing
    return abs(gain / nominal - 1.0) * 100.0


def input_noise_nv(output_noise, gain):
    """Input-referred noise density in nV/rtHz from output noise in V/rtHz and the gain to the output."""
    if output_noise <= 0:
        raise MeasureError("output noise is not positive")
    if abs(gain) < 1e-9:
        raise MeasureError("gain to the output is zero")
    return output_noise / abs(gain) * 1e9


def lowest(values):
    """The worst of several margins, any order."""
    values = list(values)
    if not values:
        raise MeasureError("no values to compare")
    return min(values)


# a window may miss a whole number of periods by this fraction of a period, where the fundamental and a dc level
# of the same size leak below -125 dBc into the harmonic bins
PERIOD_TOLERANCE = 1e-7
# largest gap between the simulator's points, as a fraction of the period
POINT_SPACING = 1e-3
GRID_POINTS = 4096


def whole_periods(frequency, begin, end):
    """Number of periods of frequency between begin and end, refused unless it is a whole number."""
    if not frequency > 0:
        raise MeasureError(f"signal frequency {frequency} is not positive")
    cycles = (end - begin) * frequency
    count = round(cycles)
    if count < 1 or abs(cycles - count) > PERIOD_TOLERANCE:
        raise MeasureError(f"window of {cycles:.9g} periods is not a whole number of periods")
    return count


def resample(time, signal, grid):
    """Cubic Lagrange interpolation of unevenly spaced points onto a grid inside them."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(time) < 4:
        raise MeasureError("fewer than four points to interpolate")
    index = np.clip(np.searchsorted(time, grid, side="right") - 2, 0, len(time) - 4)
    result = np.zeros(len(grid))
    for j in range(4):
        weight = np.ones(len(grid))
        for m in range(4):
            if m != j:
                weight *= (grid - time[index + m]) / (time[index + j] - time[index + m])
        result += weight * signal[index + j]
    return result


def tones(time, signal, frequency, begin, end, orders):
    """Complex peak amplitude of each multiple of frequency in orders, by a single-bin DFT from begin to end.

    The record may be unevenly spaced, as ngspice writes it. It is interpolated onto a uniform grid of
    GRID_POINTS a period, over which the DFT of a whole number of periods has no leakage.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    periods = whole_periods(frequency, begin, end)
    if len(time) != len(signal) or len(time) < 4:
        raise MeasureError("waveform is empty or its columns differ in length")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards in the record")
    if begin < time[0] or end - time[-1] > 1e-9 / frequency:
        raise MeasureError(f"window {begin:.6g} to {end:.6g} s lies outside the record")

    # repeated time points at breakpoints carry no information and would divide by zero
    keep = np.concatenate((np.diff(time) > 0, [True]))
    time, signal = time[keep], signal[keep]

    first = max(np.searchsorted(time, begin, side="right") - 1, 0)
    last = min(np.searchsorted(time, end, side="left"), len(time) - 1)
    gap = np.max(np.diff(time[first:last + 1]))
    if gap > POINT_SPACING / frequency:
        raise MeasureError(f"points are {gap * frequency:.3g} of a period apart, more than {POINT_SPACING:g}")

    count = periods * GRID_POINTS
    grid = begin + (end - begin) * np.arange(count) / count
    values = resample(time, signal, np.minimum(grid, time[-1]))
    phase = 2 * np.pi * frequency * (grid - begin)
    return [2 * np.mean(values * np.exp(-1j * order * phase)) for order in orders]


def harmonic_levels(time, signal, frequency, begin, end, orders=(2, 3)):
    """Peak fundamental and the level of each harmonic in orders in dBc, over whole periods."""
    amplitudes = tones(time, signal, frequency, begin, end, (1,) + tuple(orders))
    fundamental = abs(amplitudes[0])
    if not fundamental > 1e-9:
        raise MeasureError("the waveform carries no fundamental")
    return fundamental, [20 * math.log10(max(abs(value), 1e-300) / fundamental) for value in amplitudes[1:]]
