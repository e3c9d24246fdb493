"""Noise charge on a switching node over the window of its edge."""

import math

from measure import MeasureError, crossings, read_wrdata

SUBSTEPS = 200


def window_gain(frequency, window):
    """|H(f)|^2 of integrating a current over a window of length T: (sin(pi f T) / (pi f))^2."""
    x = math.pi * frequency
    if x * window < 1e-6:
        return window * window
    return (math.sin(x * window) / x) ** 2


def charge_variance(frequencies, spectrum, window):
    """Integral of S(f) |H(f)|^2 over the analysed band, in C^2.

    spectrum is a one-sided current noise density in A/sqrt(Hz), taken as a
    power law between points, so coarse .noise grids integrate correctly.
    """
    if len(frequencies) != len(spectrum) or len(frequencies) < 2:
        raise MeasureError("noise spectrum needs two or more points")
    if any(f <= 0 for f in frequencies) or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise MeasureError("noise frequencies must be positive and rising")
    if any(not math.isfinite(value) or value < 0 for value in spectrum):
        raise MeasureError("noise density must be finite and not negative")
    if window <= 0:
        raise MeasureError("edge window must be positive")

    total = 0.0
    for index in range(len(frequencies) - 1):
        f0, f1 = frequencies[index], frequencies[index + 1]
        d0, d1 = spectrum[index] ** 2, spectrum[index + 1] ** 2
        slope = math.log(d1 / d0) / math.log(f1 / f0) if d0 > 0 and d1 > 0 else None
        ratio = (f1 / f0) ** (1 / SUBSTEPS)
        previous_f, previous_g = f0, d0 * window_gain(f0, window)
        for step in range(1, SUBSTEPS + 1):
            f = f0 * ratio ** step
            if slope is None:
                density = d0 + (d1 - d0) * (f - f0) / (f1 - f0)
            else:
                density = d0 * (f / f0) ** slope
            g = density * window_gain(f, window)
            total += 0.5 * (g + previous_g) * (f - previous_f)
            previous_f, previous_g = f, g
    return total


def timing_error(frequencies, spectrum, window, current):
    """rms time error of an edge: noise charge over the edge current, in s."""
    if current <= 0:
        raise MeasureError("edge current must be positive")
    return math.sqrt(charge_variance(frequencies, spectrum, window)) / current


def edge_window(time, values, supply, rising, start, stop, rail_share=0.05):
    """Time from the node's last departure from its rail to its first half-supply crossing in start to stop.

    A node can leave its rail and come back before its edge (a gate's output dipping as one input
    moves), so the window starts at the last crossing of the rail band before the half-supply one,
    not the first.
    """
    half = supply / 2
    middles = [instant for instant in crossings(time, values, half, rising) if start <= instant <= stop]
    if not middles:
        raise MeasureError(f"no {'rising' if rising else 'falling'} half-supply crossing in {start:.4e} to {stop:.4e} s")
    middle = middles[0]
    band = rail_share * supply if rising else (1 - rail_share) * supply
    leaves = [instant for instant in crossings(time, values, band, rising) if start <= instant < middle]
    if not leaves:
        raise MeasureError(f"the edge at {middle:.4e} s does not leave its rail after {start:.4e} s")
    return middle - leaves[-1]


def read_spectrum(path):
    """frequency and density columns of 'wrdata FILE onoise_spectrum' in a noise plot."""
    frequencies, values = read_wrdata(path, ["density"])
    return frequencies, values["density"]
