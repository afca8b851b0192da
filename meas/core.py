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
