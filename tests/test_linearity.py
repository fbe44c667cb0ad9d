import cmath
import math

import numpy as np
import pytest

from model import linearity
from model.amplifier import Amplifier, ModelError

G0 = 3.0 * cmath.exp(1j * math.radians(40))
C1 = -0.15 + 0.05j
C2 = 0.02 - 0.01j


@pytest.fixture(scope="module")
def envelope():
    return linearity.qam_envelope(2048)


def tone(bin_index, amplitude, samples=linearity.TWO_TONE_SAMPLES):
    return amplitude * np.exp(2j * math.pi * bin_index * np.arange(samples) / samples)


def carrier(cycles_per_symbol, amplitude, length):
    return amplitude * np.exp(2j * math.pi * cycles_per_symbol * np.arange(length) / 8)


# linear amplifier

def test_linear_amplifier_has_no_im3_or_acpr(envelope):
    amplifier = Amplifier(2.0, 0, 0)
    pout_db, im3_dbc = linearity.im3(amplifier, 0.3)
    assert pout_db == pytest.approx(20 * math.log10(0.6), abs=1e-9)
    assert im3_dbc < -60
    assert linearity.acpr(amplifier, 0.3 * envelope)[1] < -60


# two-tone IM3

def test_im3_matches_the_closed_form_at_low_drive():
    amplifier = Amplifier(G0, C1, C2)
    a = 0.02
    tones, products = linearity.tone_powers(amplifier.output(linearity.two_tone(a)))
    for product in products:
        assert 10 * math.log10(product) == pytest.approx(20 * math.log10(abs(G0 * C1) * a**3), abs=0.2)
    assert linearity.im3(amplifier, a)[1] == pytest.approx(20 * math.log10(abs(C1) * a**2), abs=0.2)


def test_im3_matches_the_exact_products_at_high_drive():
    # closed form of the even basis
    amplifier = Amplifier(G0, C1, C2, (2, 4))
    a = 0.5
    tone_amplitude = abs(G0 * (a + 3 * C1 * a**3 + 10 * C2 * a**5))
    product_amplitude = abs(G0 * (C1 * a**3 + 5 * C2 * a**5))
    pout_db, im3_dbc = linearity.im3(amplifier, a)
    assert pout_db == pytest.approx(20 * math.log10(tone_amplitude), abs=1e-9)
    assert im3_dbc == pytest.approx(20 * math.log10(product_amplitude / tone_amplitude), abs=1e-9)


def test_im3_rises_two_db_per_db_of_tone_power():
    amplifier = Amplifier(G0, C1, C2)
    low_db = linearity.output_db(amplifier) - 40
    (low_tone, low_im3), (high_tone, high_im3) = (linearity.im3_at(amplifier, pout_db)
                                                  for pout_db in (low_db, low_db + 10))
    assert high_tone - low_tone == pytest.approx(10.0, abs=1e-6)
    assert high_im3 - low_im3 == pytest.approx(20.0, abs=0.1)
    assert (high_tone + high_im3) - (low_tone + low_im3) == pytest.approx(30.0, abs=0.1)


def test_im3_ignores_the_sign_of_c1_but_not_its_size():
    a = 0.02
    base = linearity.im3(Amplifier(G0, C1, 0), a)[1]
    assert linearity.im3(Amplifier(G0, -C1, 0), a)[1] == pytest.approx(base, abs=0.01)
    assert linearity.im3(Amplifier(G0, 2 * C1, 0), a)[1] - base == pytest.approx(6.02, abs=0.05)


@pytest.mark.parametrize("lower, upper", [(0.01, 0.001), (0.001, 0.01)])
def test_im3_takes_the_larger_product(lower, upper):
    output = tone(-1, 1.0) + tone(1, 0.5) + tone(-3, lower) + tone(3, upper)
    pout_db, im3_dbc = linearity.intermodulation(output)
    assert pout_db == pytest.approx(10 * math.log10(0.625), abs=1e-9)
    assert im3_dbc == pytest.approx(10 * math.log10(1e-4 / 0.625), abs=1e-9)


# 64-QAM ACPR

@pytest.mark.parametrize("lower_dbc, upper_dbc", [(-30.0, -40.0), (-40.0, -30.0)])
def test_acpr_takes_the_worse_side(envelope, lower_dbc, upper_dbc):
    spacing = linearity.CHANNEL_SPACING
    output = (envelope + carrier(-spacing, 10 ** (lower_dbc / 20), len(envelope))
              + carrier(spacing, 10 ** (upper_dbc / 20), len(envelope)))
    lower, upper, worse = linearity.adjacent_channel_ratio(output)
    assert lower == pytest.approx(lower_dbc, abs=0.1)
    assert upper == pytest.approx(upper_dbc, abs=0.1)
    assert worse == pytest.approx(-30.0, abs=0.1)


def test_transmit_skirt_stays_out_of_the_guarded_channels(envelope, monkeypatch):
    assert linearity.adjacent_channel_ratio(envelope)[2] == pytest.approx(-68, abs=1)
    monkeypatch.setattr(linearity, "CHANNEL_SPACING", linearity.CHANNEL_WIDTH)
    assert linearity.adjacent_channel_ratio(envelope)[2] == pytest.approx(-55, abs=1)


def test_acpr_counts_a_carrier_at_the_centre(envelope):
    # The record's own mean and the weighting of its filter ramps move the main channel by 0.14 dB.
    output = envelope + 1.0 + carrier(linearity.CHANNEL_SPACING, 10 ** (-30 / 20), len(envelope))
    assert linearity.adjacent_channel_ratio(output)[1] == pytest.approx(-30 - 10 * math.log10(2), abs=0.2)


def test_acpr_rises_six_db_for_twice_c1(envelope):
    single = linearity.acpr(Amplifier(1.0, -0.2, 0), 0.2 * envelope)[1]
    double = linearity.acpr(Amplifier(1.0, -0.4, 0), 0.2 * envelope)[1]
    assert -60 < single < -45
    assert double - single == pytest.approx(6.0, abs=0.5)


def test_acpr_at_reaches_the_asked_average_power(envelope):
    amplifier = Amplifier(G0, C1, C2)
    target_db = linearity.output_db(amplifier) - 10
    assert linearity.acpr_at(amplifier, envelope, target_db)[0] == pytest.approx(target_db, abs=1e-6)


# refusal outside the fit

def test_refusal_beyond_the_fitted_peak(envelope):
    amplifier = Amplifier(1.0, -0.2, 0)
    assert amplifier.output_peak() == pytest.approx(math.sqrt(1 / 0.6))
    linearity.im3(amplifier, 0.64)
    with pytest.raises(linearity.Refusal, match="fitted output peak"):
        linearity.im3(amplifier, 0.65)

    peak = float(np.max(np.abs(envelope)))
    linearity.acpr(amplifier, 1.28 / peak * envelope)
    with pytest.raises(linearity.Refusal, match="fitted output peak"):
        linearity.acpr(amplifier, 1.30 / peak * envelope)


def test_refusal_beyond_three_db(envelope):
    amplifier = Amplifier(1.0, 0, 0)
    linearity.im3(amplifier, 0.70)
    with pytest.raises(linearity.Refusal, match=r"\+3 dB drive"):
        linearity.im3(amplifier, 0.71)

    peak = float(np.max(np.abs(envelope)))
    linearity.acpr(amplifier, 1.41 / peak * envelope)
    with pytest.raises(linearity.Refusal, match=r"\+3 dB drive"):
        linearity.acpr(amplifier, 1.42 / peak * envelope)


def test_im3_sweep_stops_at_three_db():
    # a linear amplifier at x = 1 gives 0 dB, and two tones reach +3 dB at -3.01 dB per tone
    result = linearity.im3_sweep(Amplifier(1.0, 0, 0), 5.0)
    assert [pout for pout, _ in result.points] == pytest.approx([5.0 + step for step in range(-20, -3)])
    assert result.stop_dbm == pytest.approx(2.0)
    assert "+3 dB drive" in result.reason


def test_im3_sweep_stops_at_the_fitted_peak():
    amplifier = Amplifier(1.0, -0.2, 0)
    result = linearity.im3_sweep(amplifier, 0.0)
    assert "fitted output peak" in result.reason
    assert result.points[0][0] == pytest.approx(linearity.output_db(amplifier) - 20)
    assert result.stop_dbm == pytest.approx(result.points[-1][0] + 1)
    tones, _ = linearity.tone_powers(amplifier.output(linearity.two_tone(amplifier.output_peak() / 2)))
    assert result.points[-1][0] <= 10 * math.log10(np.mean(tones)) < result.stop_dbm


def test_acpr_sweep_stops_at_three_db(envelope):
    # the largest sample reaches +3 dB at an average output of 3 dB less the peak-to-average ratio
    ceiling_db = 3.01 - 20 * math.log10(float(np.max(np.abs(envelope))))
    result = linearity.acpr_sweep(Amplifier(1.0, 0, 0), 0.0, symbols=2048)
    assert result.points[0][0] == pytest.approx(-20.0)
    assert result.stop_dbm == pytest.approx(result.points[-1][0] + 1)
    assert result.points[-1][0] <= ceiling_db < result.stop_dbm
    assert "+3 dB drive" in result.reason
    assert all(value < -60 for _, value in result.points)


def test_sweep_passes_other_errors_on():
    with pytest.raises(ModelError, match="samples"):
        linearity.acpr_sweep(Amplifier(1.0, 0, 0), 0.0, symbols=16)


# garbled input

@pytest.mark.parametrize("amplifier", [
    Amplifier(1.0, math.nan, 0),
    Amplifier(1.0, 0, complex(0, math.inf)),
    Amplifier(math.nan, -0.1, 0),
    Amplifier(0.0, -0.1, 0),
])
def test_garbled_model_fails(amplifier, envelope):
    with pytest.raises(ModelError):
        linearity.im3(amplifier, 0.1)
    with pytest.raises(ModelError):
        linearity.acpr(amplifier, 0.1 * envelope)
    with pytest.raises(ModelError):
        linearity.im3_sweep(amplifier, 0.0)
    with pytest.raises(ModelError):
        linearity.acpr_sweep(amplifier, 0.0, symbols=2048)


def test_garbled_output_fails(envelope):
    with pytest.raises(ModelError, match="not finite"):
        linearity.intermodulation(np.full(linearity.TWO_TONE_SAMPLES, np.nan))
    with pytest.raises(ModelError, match="no power"):
        linearity.intermodulation(np.zeros(linearity.TWO_TONE_SAMPLES))
    with pytest.raises(ModelError, match="not finite"):
        linearity.adjacent_channel_ratio(np.where(np.arange(len(envelope)) == 5, np.nan, envelope))
    with pytest.raises(ModelError, match="no power"):
        linearity.adjacent_channel_ratio(np.zeros(len(envelope)))


# IM3 at back-off

def cubic_im3(g0, c1, backoff_db):
    """Total output (dB) and IM3 (dBc) of G0 (1 + c1 x^2) from its closed form, solved apart from the module."""
    from scipy import optimize

    target = abs(g0 * (1 + c1)) ** 2 * 10 ** (-backoff_db / 10)
    a = optimize.brentq(lambda a: 2 * abs(g0 * (a + 3 * c1 * a**3)) ** 2 - target, 1e-6, 0.7)
    tone, product = abs(g0 * (a + 3 * c1 * a**3)), abs(g0 * c1 * a**3)
    return 10 * math.log10(2 * tone**2), 20 * math.log10(product / tone), a


@pytest.mark.parametrize("c1", [-0.1 + 0.02j, 0.2 - 0.05j])
def test_im3_backoff_of_a_cubic_amplifier(c1):
    amplifier = Amplifier(G0, c1, 0)
    total_db, im3_dbc, a = cubic_im3(G0, c1, 6.0)
    assert linearity.backoff_amplitude(amplifier) == pytest.approx(a, rel=1e-9)
    found_total, found_im3 = linearity.im3_backoff(amplifier)
    assert found_total == pytest.approx(total_db, abs=1e-9)
    assert found_total == pytest.approx(linearity.output_db(amplifier) - 6.0, abs=1e-9)
    assert found_im3 == pytest.approx(im3_dbc, abs=1e-6)


def test_im3_backoff_falls_two_db_a_db_for_a_weak_cubic():
    amplifier = Amplifier(1.0, -0.001, 0)
    six, nine = (linearity.im3_backoff(amplifier, backoff)[1] for backoff in (6.0, 9.0))
    assert six - nine == pytest.approx(6.0, abs=0.01)


def test_odd_basis_im3_has_no_aliasing():
    amplifier = Amplifier(G0, -0.08 + 0.01j, 0.02j, (1, 3))
    a = 0.3
    coarse = linearity.intermodulation(amplifier.output(linearity.two_tone(a)))
    fine = linearity.intermodulation(amplifier.output(linearity.two_tone(a, samples=16384)))
    assert coarse == pytest.approx(fine, abs=1e-4)


# transistor two-tone waveform

STEP = 1 / (28e9 * 200)


def waveform(components, length=12e-9, step=STEP, offset=0.0):
    """Sum of cosines (frequency, amplitude, degrees) sampled from 0 to length."""
    time = np.arange(round(length / step) + 1) * step
    values = offset + sum(amplitude * np.cos(2 * math.pi * frequency * time + math.radians(degrees))
                          for frequency, amplitude, degrees in components)
    return time, values


def test_common_period_of_the_tones():
    assert linearity.common_period([*linearity.TONES_HZ, *linearity.PRODUCTS_HZ]) == pytest.approx(5e-9)
    with pytest.raises(ModelError, match="whole kHz"):
        linearity.common_period([27.8e9 + 0.5, 28.2e9])


def test_tone_phasors_give_amplitude_and_phase():
    frequencies = [*linearity.TONES_HZ, *linearity.PRODUCTS_HZ]
    components = [(27.8e9, 0.3, 40.0), (28.2e9, 0.2, -100.0), (27.4e9, 0.003, 170.0), (28.6e9, 0.001, -20.0)]
    time, values = waveform(components + [(83.4e9, 0.05, 0.0), (56e9, 0.02, 10.0)], offset=0.4)
    phasors = linearity.tone_phasors(time, values, frequencies, 10e-9)
    for phasor, (_, amplitude, degrees) in zip(phasors, components):
        assert phasor == pytest.approx(amplitude * cmath.exp(1j * math.radians(degrees)), abs=1e-9)


@pytest.mark.parametrize("lower, upper", [(0.003, 0.001), (0.001, 0.003)])
def test_two_tone_figures_take_the_larger_product(lower, upper):
    time, values = waveform([(27.8e9, 0.3, 0.0), (28.2e9, 0.2, 30.0), (27.4e9, lower, 90.0), (28.6e9, upper, 0.0)])
    found = linearity.two_tone_figures(time, values, 10e-9)
    assert found["total_dbm"] == pytest.approx(10 * math.log10((0.09 + 0.04) / 100 / 1e-3), abs=1e-6)
    assert found["tone_dbm"] == pytest.approx([10 * math.log10(0.09 / 100 / 1e-3),
                                              10 * math.log10(0.04 / 100 / 1e-3)], abs=1e-6)
    per_tone = (0.09 + 0.04) / 2
    assert found["product_dbc"] == pytest.approx([10 * math.log10(lower**2 / per_tone),
                                                 10 * math.log10(upper**2 / per_tone)], abs=1e-6)
    assert found["im3_dbc"] == pytest.approx(10 * math.log10(0.003**2 / per_tone), abs=1e-6)


def test_two_tone_of_a_real_cubic():
    # v + k v^3 on two tones of amplitude A: products (3/4) k A^3, tones A + (9/4) k A^3
    k, a = -0.8, 0.25
    time, source = waveform([(27.8e9, a, 0.0), (28.2e9, a, 0.0)])
    found = linearity.two_tone_figures(time, source + k * source**3, 10e-9)
    tone, product = a + 9 / 4 * k * a**3, 3 / 4 * abs(k) * a**3
    assert found["im3_dbc"] == pytest.approx(20 * math.log10(product / tone), abs=1e-6)
    assert found["total_dbm"] == pytest.approx(10 * math.log10(2 * tone**2 / 100 / 1e-3), abs=1e-6)


@pytest.mark.parametrize("window_s", [2.5e-9, 7.5e-9, 0.0])
def test_window_of_broken_beats_fails(window_s):
    time, values = waveform([(27.8e9, 0.3, 0.0), (28.2e9, 0.3, 0.0)])
    with pytest.raises(ModelError, match="not a whole number"):
        linearity.two_tone_figures(time, values, window_s)


def test_waveform_shorter_than_the_window_fails():
    time, values = waveform([(27.8e9, 0.3, 0.0), (28.2e9, 0.3, 0.0)], length=9.9e-9)
    with pytest.raises(ModelError, match="shorter than the 10 ns window"):
        linearity.two_tone_figures(time, values, 10e-9)


def test_garbled_waveform_fails():
    time, values = waveform([(27.8e9, 0.3, 0.0), (28.2e9, 0.3, 0.0)])
    broken = values.copy()
    broken[100] = np.nan
    with pytest.raises(ModelError, match="not finite"):
        linearity.two_tone_figures(time, broken, 10e-9)
    with pytest.raises(ModelError, match="not rising"):
        linearity.two_tone_figures(time[::-1], values, 10e-9)
    with pytest.raises(ModelError, match="equal time and value"):
        linearity.two_tone_figures(time, values[:-1], 10e-9)
    with pytest.raises(ModelError, match="no power in a tone"):
        linearity.two_tone_figures(time, np.zeros_like(time), 10e-9)
