"""Z-domain check of the loop filter coefficients in rtl/kr_filter.sv."""
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
FILTER = ROOT / "rtl" / "kr_filter.sv"

T_REF = 16e-9
# one fine LSB at N = 16 and 1 GHz moves the div edge 6.4 ps a cycle, 0.256 TDC steps
K_NOMINAL = 16e-9 * 0.4e6 / 1e9 / 25e-12
FREQ = np.logspace(4, np.log10(0.999 / (2 * T_REF)), 20000)


def coefficients():
    text = FILTER.read_text()
    frac = int(re.search(r"localparam int FRAC = (\d+);", text).group(1))
    values = {}
    for name in ("ALPHA_TRACK", "RHO_TRACK", "ALPHA_ACQ", "RHO_ACQ"):
        match = re.search(name + r"\s*=\s*\d+'sd(\d+);", text)
        assert match, f"{name} not found in {FILTER}"
        values[name] = int(match.group(1)) / 2**frac
    return values


def open_loop(alpha, rho, gain, delay=2, freq=FREQ):
    """e is sampled, fine moves on the next rising edge and the phase integrates
    for a cycle, so L(z) = K (alpha + rho/(1 - 1/z)) z^-delay / (1 - 1/z)."""
    z = np.exp(2j * np.pi * freq * T_REF)
    return gain * K_NOMINAL * (alpha + rho / (1 - 1 / z)) * z**-delay / (1 - 1 / z)


def closed_loop(alpha, rho, gain, delay=2):
    loop = open_loop(alpha, rho, gain, delay)
    magnitude = 20 * np.log10(np.abs(loop / (1 + loop)))
    below = np.nonzero(magnitude < -3.0)[0]
    assert below.size, "closed loop never falls 3 dB below its DC gain"
    return magnitude.max(), FREQ[below[0]]


def pole_radius(alpha, rho, gain, delay=2):
    """Largest closed-loop pole of (1 - 1/z)^2 + K ((alpha + rho) - alpha/z) z^-delay."""
    k = gain * K_NOMINAL
    poly = np.zeros(delay + 2)
    poly[:3] = [1.0, -2.0, 1.0]
    poly[delay] += k * (alpha + rho)
    poly[delay + 1] -= k * alpha
    return max(abs(np.roots(poly)))


# known answers for the calculator

def test_first_order_loop_matches_analytic_bandwidth():
    # proportional only, one cycle delay: H = c z^-1 / (1 - (1 - c) z^-1), pole at 1 - c
    c = 0.1
    alpha = c / K_NOMINAL
    loop = open_loop(alpha, 0.0, 1.0, delay=1)
    magnitude = 20 * np.log10(np.abs(loop / (1 + loop)))
    measured = FREQ[np.nonzero(magnitude < -3.0)[0][0]]
    pole = 1 - c
    # |1 - pole z^-1|^2 = 2 (1 - pole)^2 gives the -3 dB point
    cos_w = 1 - (1 - pole) ** 2 / (2 * pole)
    expected = np.arccos(cos_w) / (2 * np.pi * T_REF)
    assert magnitude.max() < 0.01
    assert measured == pytest.approx(expected, rel=0.01)


def test_pole_radius_flags_an_unstable_loop():
    # proportional only with two cycles of delay is unstable once K alpha passes 1
    assert pole_radius(0.9 / K_NOMINAL, 0.0, 1.0) < 1.0
    assert pole_radius(1.1 / K_NOMINAL, 0.0, 1.0) > 1.0
    assert pole_radius(0.5 / K_NOMINAL, 0.0, 2.0) > 1.0


def test_coefficients_parse():
    values = coefficients()
    assert values["ALPHA_ACQ"] > values["ALPHA_TRACK"] > 0
    assert values["RHO_ACQ"] > values["RHO_TRACK"] > 0


# the design

@pytest.mark.parametrize("gain", [0.75, 1.0, 1.33])
def test_tracking_bandwidth_and_peaking(gain):
    values = coefficients()
    peak, bandwidth = closed_loop(values["ALPHA_TRACK"], values["RHO_TRACK"], gain)
    print(f"tracking, gain {gain}: peaking {peak:.2f} dB, bandwidth {bandwidth / 1e6:.2f} MHz")
    assert peak <= 2.0
    assert 1.0e6 <= bandwidth <= 4.0e6


def test_tracking_crossover_and_zero():
    values = coefficients()
    loop = open_loop(values["ALPHA_TRACK"], values["RHO_TRACK"], 1.0)
    crossover = FREQ[np.argmin(np.abs(np.abs(loop) - 1))]
    zero = values["RHO_TRACK"] / values["ALPHA_TRACK"] / (2 * np.pi * T_REF)
    print(f"tracking crossover {crossover / 1e6:.2f} MHz, integral zero {zero / 1e3:.0f} kHz")
    assert 1.3e6 <= crossover <= 1.7e6
    assert 6 <= crossover / zero <= 9


@pytest.mark.parametrize("gain", [0.9, 1.0, 1.1])
def test_tracking_after_trim_keeps_its_margins(gain):
    # the trim reads the gain within a few percent, so the set must hold 1.3 to 3.5 MHz and 1.5 dB over +-10%
    values = coefficients()
    peak, bandwidth = closed_loop(values["ALPHA_TRACK"], values["RHO_TRACK"], gain)
    assert peak < 1.5
    assert 1.3e6 <= bandwidth <= 3.5e6


@pytest.mark.parametrize("gain", np.linspace(0.5, 2.0, 16))
def test_acquisition_stable(gain):
    values = coefficients()
    assert pole_radius(values["ALPHA_ACQ"], values["RHO_ACQ"], gain) < 0.98


@pytest.mark.parametrize("gain", np.linspace(0.5, 2.0, 16))
def test_tracking_stable(gain):
    values = coefficients()
    assert pole_radius(values["ALPHA_TRACK"], values["RHO_TRACK"], gain) < 1.0


def test_acquisition_faster_than_tracking():
    values = coefficients()
    _, acquisition = closed_loop(values["ALPHA_ACQ"], values["RHO_ACQ"], 1.0)
    _, tracking = closed_loop(values["ALPHA_TRACK"], values["RHO_TRACK"], 1.0)
    assert acquisition > 1.5 * tracking


# the gain trim's accepted range against the acquisition set

TRIM = ROOT / "rtl" / "kr_trim.sv"


def trim_range():
    text = TRIM.read_text()
    ends = []
    for name in ("GAIN_LOW_PERCENT", "GAIN_HIGH_PERCENT"):
        match = re.search(name + r"\s*=\s*(\d+);", text)
        assert match, f"{name} not found in {TRIM}"
        ends.append(int(match.group(1)) / 100)
    return tuple(ends)


def phase_margin(alpha, rho, gain):
    loop = open_loop(alpha, rho, gain)
    crossing = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 + np.degrees(np.angle(loop[crossing]))


def test_trim_range_reads():
    low, high = trim_range()
    assert 0 < low < 0.64 and 1.40 < high < 2.0


@pytest.mark.parametrize("end", [0, 1])
def test_acquisition_settles_at_both_ends_of_the_trim_range(end):
    values = coefficients()
    gain = trim_range()[end]
    radius = pole_radius(values["ALPHA_ACQ"], values["RHO_ACQ"], gain)
    margin = phase_margin(values["ALPHA_ACQ"], values["RHO_ACQ"], gain)
    print(f"acquisition at gain {gain}: pole radius {radius:.3f}, phase margin {margin:.1f} degrees")
    assert radius < 0.96
    assert margin > 50


def test_phase_margin_known_answer():
    # proportional only, K alpha = 0.5, two cycles of delay: |L| = 0.5 / (2 sin(w/2)) = 1 at
    # w = 2 asin(1/4), where the phase is -2w - (90 degrees - w/2)
    crossing = 2 * np.arcsin(0.25)
    expected = 180 - np.degrees(2 * crossing) - (90 - np.degrees(crossing / 2))
    assert phase_margin(0.5 / K_NOMINAL, 0.0, 1.0) == pytest.approx(expected, abs=0.2)
    assert expected == pytest.approx(46.6, abs=0.1)
