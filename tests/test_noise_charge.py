import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import noise_charge  # noqa: E402
from measure import MeasureError  # noqa: E402

BOLTZMANN = 1.380649e-23


def sine_integral(x):
    """Si(x) by its power series, which converges for the small arguments used here."""
    total, term, n = 0.0, x, 0
    while abs(term) > 1e-18 * max(1.0, abs(total)):
        total += term / (2 * n + 1)
        n += 1
        term *= -x * x / ((2 * n) * (2 * n + 1))
    return total


def band_limited(density, window, low, high):
    """Closed form of the integral of S (sin(pi f T)/(pi f))^2 from low to high, white S."""
    def primitive(f):
        x = math.pi * f * window
        return sine_integral(2 * x) - math.sin(x) ** 2 / x
    return density * window / math.pi * (primitive(high) - primitive(low))


def log_grid(low, high, per_decade):
    count = int(round(math.log10(high / low) * per_decade))
    return [low * 10 ** (index / per_decade) for index in range(count + 1)]


def test_white_noise_over_a_wide_band_gives_half_the_window():
    window = 100e-12
    frequencies = log_grid(1.0, 1e13, 10)
    spectrum = [1e-11] * len(frequencies)
    variance = noise_charge.charge_variance(frequencies, spectrum, window)
    assert variance == pytest.approx(1e-22 * window / 2, rel=0.01)


@pytest.mark.parametrize("window", [30e-12, 100e-12, 160e-12])
def test_white_noise_in_the_analysed_band_matches_the_closed_form(window):
    frequencies = log_grid(1e4, 1e10, 20)
    spectrum = [2e-12] * len(frequencies)
    expected = band_limited(4e-24, window, 1e4, 1e10)
    assert noise_charge.charge_variance(frequencies, spectrum, window) == pytest.approx(expected, rel=0.005)


def test_timing_error_is_charge_over_current():
    frequencies = log_grid(1.0, 1e13, 10)
    spectrum = [1e-11] * len(frequencies)
    charge = math.sqrt(1e-22 * 100e-12 / 2)
    assert noise_charge.timing_error(frequencies, spectrum, 100e-12, 2e-4) == pytest.approx(charge / 2e-4, rel=0.01)


def test_flicker_noise_weighs_low_frequencies():
    window = 100e-12
    frequencies = log_grid(1e4, 1e10, 20)
    flicker = [math.sqrt(1e-18 / f) for f in frequencies]
    variance = noise_charge.charge_variance(frequencies, flicker, window)
    # below 1/T the window passes T^2, so the 1/f part gives T^2 1e-18 ln(f2/f1) at most
    assert 0.5 * window ** 2 * 1e-18 * math.log(1e6) < variance < window ** 2 * 1e-18 * math.log(1e6)


@pytest.mark.parametrize("frequencies, spectrum", [([1e4], [1e-12]), ([1e5, 1e4], [1e-12, 1e-12]),
                                                   ([1e4, 1e5], [1e-12, float("nan")]), ([0, 1e5], [1, 1])])
def test_bad_spectrum_fails(frequencies, spectrum):
    with pytest.raises(MeasureError):
        noise_charge.charge_variance(frequencies, spectrum, 1e-10)


def test_zero_current_fails():
    with pytest.raises(MeasureError):
        noise_charge.timing_error([1e4, 1e5], [1e-12, 1e-12], 1e-10, 0.0)


def test_resistor_held_at_a_node_gives_its_thermal_noise(tmp_path):
    resistance, window = 10e3, 100e-12
    deck = tmp_path / "resistor.sp"
    deck.write_text(f"""held resistor
vin in 0 dc 0 ac 1
rin in node {resistance}
vhold node 0 0.9
hsense sense 0 vhold 1
.control
set num_threads=1
noise v(sense) vin dec 20 10k 10G
setplot noise1
wrdata {tmp_path}/spectrum.txt onoise_spectrum
.endc
.end
""")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, check=True)
    frequencies, spectrum = noise_charge.read_spectrum(tmp_path / "spectrum.txt")
    density = 4 * BOLTZMANN * 300.15 / resistance
    assert spectrum[0] ** 2 == pytest.approx(density, rel=0.01)
    expected = band_limited(density, window, frequencies[0], frequencies[-1])
    assert noise_charge.charge_variance(frequencies, spectrum, window) == pytest.approx(expected, rel=0.01)


def piecewise(points, step=1e-12):
    """A waveform sampled every step from (time, value) corners."""
    time, values = [], []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        count = max(1, round((t1 - t0) / step))
        for index in range(count):
            time.append(t0 + (t1 - t0) * index / count)
            values.append(v0 + (v1 - v0) * index / count)
    time.append(points[-1][0])
    values.append(points[-1][1])
    return time, values


# a falling node that dips to 1.2 V and recovers before its edge, which falls from 1.8 V to 0 V in 100 ps
DIPPED_FALL = [(0, 1.8), (100e-12, 1.8), (200e-12, 1.2), (300e-12, 1.8), (500e-12, 1.8), (600e-12, 0.0),
               (900e-12, 0.0)]


def test_window_starts_at_the_last_departure_before_a_dip():
    time, values = piecewise(DIPPED_FALL)
    # 95% to 50% of a 100 ps ramp
    window = noise_charge.edge_window(time, values, 1.8, False, 0.0, 900e-12)
    assert window == pytest.approx(45e-12, abs=0.5e-12)


def test_window_of_a_rising_node_with_a_bump():
    mirrored = [(t, 1.8 - v) for t, v in DIPPED_FALL]
    time, values = piecewise(mirrored)
    assert noise_charge.edge_window(time, values, 1.8, True, 0.0, 900e-12) == pytest.approx(45e-12, abs=0.5e-12)


def test_window_without_a_dip_is_the_rail_to_half_time():
    time, values = piecewise([(0, 0.0), (300e-12, 0.0), (340e-12, 1.8), (600e-12, 1.8)])
    assert noise_charge.edge_window(time, values, 1.8, True, 0.0, 600e-12) == pytest.approx(18e-12, abs=0.5e-12)


def test_window_takes_the_edge_direction_asked():
    time, values = piecewise(DIPPED_FALL)
    with pytest.raises(MeasureError):
        noise_charge.edge_window(time, values, 1.8, True, 0.0, 900e-12)


def test_window_needs_the_departure_inside_the_span():
    time, values = piecewise(DIPPED_FALL)
    with pytest.raises(MeasureError):
        noise_charge.edge_window(time, values, 1.8, False, 560e-12, 900e-12)
