"""Two-tone IM3 and 64-QAM ACPR of the memoryless model, and the IM3 of a transistor two-tone waveform.

Model powers are in dB relative to the available input power at the OP1dB
drive (x = 1), and a sweep adds the corner's op1db_drive_dbm to give dBm. The
model acts sample by sample, so neither the tone spacing nor the symbol rate
changes IM3 or the ACPR against the channel bandwidth. Both rates only name the
frequencies.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize, signal

from measure.waveform import MeasureError, fundamental
from model import evm
from model.amplifier import Lookup, ModelError, support_limit
from model.amplifier import check_support as amplifier_check_support

# Two tones
TONE_SPACING_HZ = 400e6
TWO_TONE_SAMPLES = 1024
TONE_BINS = (-1, 1)
PRODUCT_BINS = (-3, 3)
BACKOFF_DB = 6.0

# Transistor two-tone, about the 28 GHz carrier
TONES_HZ = (27.8e9, 28.2e9)
PRODUCTS_HZ = (27.4e9, 28.6e9)

# 64-QAM channels, in units of the symbol rate
SYMBOL_RATE_HZ = 400e6
CHANNEL_WIDTH = 1 + evm.ROLLOFF
CHANNEL_SPACING = 1.5
SEGMENT = 2048

# Output power axis
START_DB = -20.0
STEP_DB = 1.0
STEPS = 60


class Refusal(ModelError):
    """A drive outside the support of the fit, which ends a sweep."""


def db(ratio):
    return 10 * math.log10(ratio) if ratio > 0 else -math.inf


def check_amplifier(amplifier):
    if isinstance(amplifier, Lookup):
        return
    values = [complex(amplifier.g0), complex(amplifier.c1), complex(amplifier.c2)]
    if not all(math.isfinite(value.real) and math.isfinite(value.imag) for value in values):
        raise ModelError(f"model coefficients g0 {values[0]}, c1 {values[1]}, c2 {values[2]} are not finite")
    if values[0] == 0:
        raise ModelError("small-signal gain g0 is zero")


def check_support(amplifier, largest, record):
    amplifier_check_support(amplifier, largest, record, Refusal)


def output_db(amplifier):
    """Output power at the OP1dB drive, the reference of every power axis."""
    return 20 * math.log10(abs(complex(np.asarray(amplifier.gain(1.0)))))


def scale_for_power(power_of, target_db, ceiling, limit, record):
    """Input scale in [0, ceiling] where power_of reaches target_db.

    The output of every sample rises with its drive up to the fitted output
    peak, so below the ceiling the root is unique.
    """
    target = 10 ** (target_db / 10)
    if not power_of(ceiling) >= target:
        raise Refusal(f"the {record} output cannot reach this power before the largest sample reaches {limit}")
    return optimize.brentq(lambda scale: power_of(scale) - target, 0.0, ceiling, xtol=1e-12)


# Two-tone intermodulation

def two_tone(amplitude_each, samples=TWO_TONE_SAMPLES):
    """Two tones of amplitude a at -200 and +200 MHz, one period of the record.

    The record is two periods of the 400 MHz beat (5 ns at 204.8 GS/s), so the
    bins are 200 MHz apart. The tones sit on bins -1 and +1 and the products
    2 f1 - f2 and 2 f2 - f1 on bins -3 and +3. An even basis has no product
    above the fifth order (bins -5 and +5). Odd powers of |x| and a lookup
    table have products of every order, which fall fast enough that 1024
    samples keep their aliases far below the third-order products.
    """
    n = np.arange(samples)
    return amplitude_each * sum(np.exp(2j * math.pi * k * n / samples) for k in TONE_BINS)


def tone_powers(output):
    """Powers of the two tones and of the two third-order products, from one period."""
    spectrum = np.fft.fft(output) / len(output)
    return [abs(spectrum[k]) ** 2 for k in TONE_BINS], [abs(spectrum[k]) ** 2 for k in PRODUCT_BINS]


def intermodulation(output):
    """Output power per tone and IM3 in dBc from one period of the output envelope.

    The per-tone power is the mean of the two tones, and IM3 is the larger of
    the two third-order products against it.
    """
    output = np.asarray(output)
    if not np.all(np.isfinite(output)):
        raise ModelError("two-tone output is not finite")
    tones, products = tone_powers(output)
    per_tone = sum(tones) / len(tones)
    if not per_tone > 0:
        raise ModelError("two-tone output has no power in the tones")
    return db(per_tone), db(max(products) / per_tone)


def im3(amplifier, amplitude_each):
    """Output power per tone (dB) and IM3 (dBc) for two tones of amplitude a each.

    For the even basis (2, 4), write the input as e = a (u1 + u2) with
    u1 = exp(j w1 t), u2 = exp(j w2 t). The model output is
    y = G0 (e + c1 |e|^2 e + c2 |e|^4 e), and
    |e|^2 e = a^3 (u1 + u2)^2 (u1* + u2*)
            = a^3 (3 u1 + 3 u2 + u1^2 u2* + u2^2 u1*).
    The terms u1^2 u2* and u2^2 u1* are the products at 2 f1 - f2 and
    2 f2 - f1. Counting the same terms in |e|^4 e = a^5 (u1 + u2)^3 (u1* + u2*)^2
    gives 10 for each tone and 5 for each product, so exactly

        tone    = |G0 (a + 3 c1 a^3 + 10 c2 a^5)|
        product = |G0 (c1 a^3 + 5 c2 a^5)|

    and at low drive the product amplitude is |G0 c1| a^3, IM3 is
    20 log10(|c1| a^2) dBc, and IM3 rises 2 dB for every dB of tone power.
    """
    check_amplifier(amplifier)
    drive = two_tone(amplitude_each)
    check_support(amplifier, float(np.max(np.abs(drive))), "IM3")
    return intermodulation(amplifier.output(drive))


def tone_amplitude(amplifier, pout_per_tone_db):
    """Input amplitude a of each tone that puts each output tone at pout_per_tone_db."""
    check_amplifier(amplifier)
    largest, limit = support_limit(amplifier)

    def per_tone(amplitude_each):
        return float(np.mean(tone_powers(amplifier.output(two_tone(amplitude_each)))[0]))

    return scale_for_power(per_tone, pout_per_tone_db, largest / 2, limit, "two-tone")


def im3_at(amplifier, pout_per_tone_db):
    """Output power per tone (dB) and IM3 (dBc) with the tones set to pout_per_tone_db."""
    return im3(amplifier, tone_amplitude(amplifier, pout_per_tone_db))


def im3_backoff(amplifier, backoff_db=BACKOFF_DB):
    """Total output of the two tones (dB) and IM3 (dBc), with that total backoff_db below the output at x = 1.

    Two equal tones each carry half the total, so each sits backoff_db + 3.01 dB
    below the single-tone output at the OP1dB drive.
    """
    tone_db, im3_dbc = im3(amplifier, backoff_amplitude(amplifier, backoff_db))
    return tone_db + 10 * math.log10(2), im3_dbc


def backoff_amplitude(amplifier, backoff_db=BACKOFF_DB):
    """Input amplitude of each tone that puts the total two-tone output backoff_db below the output at x = 1."""
    check_amplifier(amplifier)
    return tone_amplitude(amplifier, output_db(amplifier) - backoff_db - 10 * math.log10(2))


# Transistor two-tone waveform

def common_period(frequencies):
    """Shortest time holding a whole number of periods of every frequency, which must be whole kHz."""
    hertz = [round(frequency) for frequency in frequencies]
    if any(value <= 0 or abs(value - frequency) > 1e-3 or value % 1000 for value, frequency
           in zip(hertz, frequencies)):
        raise ModelError(f"frequencies {', '.join(f'{f:g}' for f in frequencies)} are not whole kHz")
    return 1 / math.gcd(*hertz)


def tone_phasors(time, values, frequencies, window_s):
    """Phasors X of each frequency over the last window_s seconds, x(t) = Re{X exp(j 2 pi f t)}.

    The window must hold a whole number of periods of every frequency, so that
    the tones leak nothing into each other's bins.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 2:
        raise ModelError("two-tone waveform needs equal time and value records of two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ModelError("two-tone waveform is not finite")
    if np.any(np.diff(time) <= 0):
        raise ModelError("two-tone waveform time is not rising")
    period = common_period(frequencies)
    count = window_s / period
    if not window_s > 0 or abs(count - round(count)) > 1e-6 * max(1.0, count):
        raise ModelError(f"a {window_s * 1e9:g} ns window is not a whole number of "
                         f"{period * 1e9:g} ns periods of the tones")
    length = time[-1] - time[0]
    if length < window_s - 0.5 * float(np.median(np.diff(time))):
        raise ModelError(f"two-tone waveform of {length * 1e9:.3f} ns is shorter than the "
                         f"{window_s * 1e9:g} ns window")
    try:
        return [complex(fundamental(time, values, frequency, round(frequency * window_s)))
                for frequency in frequencies]
    except MeasureError as error:
        raise ModelError(str(error)) from None


def two_tone_figures(time, vout, window_s, z0=50.0, tones_hz=TONES_HZ, products_hz=PRODUCTS_HZ):
    """Total and per-tone output power (dBm) and IM3 (dBc) of a two-tone output voltage into z0.

    IM3 is the larger of the two third-order products against the mean power
    of the two tones, as the model's IM3 is defined.
    """
    phasors = tone_phasors(time, vout, [*tones_hz, *products_hz], window_s)
    powers = [abs(phasor) ** 2 / (2 * z0) for phasor in phasors]
    tones, products = powers[:len(tones_hz)], powers[len(tones_hz):]
    if not min(tones) > 0:
        raise ModelError("two-tone output has no power in a tone")
    per_tone = sum(tones) / len(tones)
    return {
        "total_dbm": db(sum(tones) / 1e-3),
        "tone_dbm": [db(power / 1e-3) for power in tones],
        "product_dbc": [db(power / per_tone) for power in products],
        "im3_dbc": db(max(products) / per_tone),
    }


# Adjacent-channel power

def qam_envelope(symbols=evm.SYMBOLS, seed=evm.SEED):
    """The EVM's transmit envelope, unit average power."""
    rng = np.random.default_rng(seed)
    return evm.transmit(evm.qam64(symbols, rng), evm.rrc_taps())


def channel_powers(output):
    """Main, lower and upper channel powers of an envelope, from Welch's PSD.

    Frequencies are in symbol rates (one symbol is OVERSAMPLING samples). Each
    channel is CHANNEL_WIDTH wide, and the adjacent channels are centred
    CHANNEL_SPACING away (540 MHz wide and 600 MHz apart at 400 Msym/s). The
    guard of 0.15 symbol rates keeps out the skirt of the transmit filter,
    which is cut at 12 symbols each side and alone gives -55 dBc in abutting
    channels but -68 dBc in these.
    """
    output = np.asarray(output)
    if not np.all(np.isfinite(output)):
        raise ModelError("ACPR output is not finite")
    if len(output) < SEGMENT:
        raise ModelError(f"ACPR needs at least {SEGMENT} samples, got {len(output)}")

    # detrend off, because the mean of a baseband envelope is signal at the carrier
    frequency, density = signal.welch(output, fs=evm.OVERSAMPLING, window="hann", nperseg=SEGMENT,
                                      detrend=False, return_onesided=False)

    def power(centre):
        return float(np.sum(density[np.abs(frequency - centre) < CHANNEL_WIDTH / 2]))

    return power(0.0), power(-CHANNEL_SPACING), power(CHANNEL_SPACING)


def adjacent_channel_ratio(output):
    """Lower and upper adjacent channel powers and the larger of the two, in dBc."""
    main, lower, upper = channel_powers(output)
    if not main > 0:
        raise ModelError("ACPR output has no power in the main channel")
    return db(lower / main), db(upper / main), db(max(lower, upper) / main)


def acpr(amplifier, drive):
    """Average output power (dB) and ACPR (dBc) for an input envelope."""
    check_amplifier(amplifier)
    drive = np.asarray(drive)
    check_support(amplifier, float(np.max(np.abs(drive))), "ACPR")
    output = amplifier.output(drive)
    return db(float(np.mean(np.abs(output) ** 2))), adjacent_channel_ratio(output)[2]


def acpr_at(amplifier, envelope, pout_average_db):
    """Average output power (dB) and ACPR (dBc) with the envelope scaled to pout_average_db."""
    check_amplifier(amplifier)
    envelope = np.asarray(envelope)
    largest, limit = support_limit(amplifier)

    def average(scale):
        return float(np.mean(np.abs(amplifier.output(scale * envelope)) ** 2))

    scale = scale_for_power(average, pout_average_db, largest / float(np.max(np.abs(envelope))), limit,
                            "average")
    return acpr(amplifier, scale * envelope)


# Sweeps over output power

@dataclass
class Sweep:
    """Points (pout_dbm, value_dbc) up to the first refused output power."""

    points: list
    stop_dbm: float
    reason: str


def sweep(measure, reference_db, op1db_drive_dbm, start_db=START_DB, step_db=STEP_DB, steps=STEPS):
    points = []
    for step in range(steps):
        pout_db = reference_db + start_db + step * step_db
        try:
            points.append((op1db_drive_dbm + pout_db, measure(pout_db)))
        except Refusal as error:
            return Sweep(points, op1db_drive_dbm + pout_db, str(error))
    return Sweep(points, math.nan, f"no refusal in {steps} steps")


def im3_sweep(amplifier, op1db_drive_dbm, **axis):
    """IM3 against output power per tone, from 20 dB below the output at the OP1dB drive."""
    check_amplifier(amplifier)
    return sweep(lambda pout_db: im3_at(amplifier, pout_db)[1], output_db(amplifier), op1db_drive_dbm, **axis)


def acpr_sweep(amplifier, op1db_drive_dbm, symbols=evm.SYMBOLS, **axis):
    """ACPR against average output power, from 20 dB below the output at the OP1dB drive."""
    check_amplifier(amplifier)
    envelope = qam_envelope(symbols)
    return sweep(lambda pout_db: acpr_at(amplifier, envelope, pout_db)[1], output_db(amplifier),
                 op1db_drive_dbm, **axis)
