"""Two-tone IM3 and 64-QAM ACPR of the memoryless model over output power.

Powers are in dB relative to the available input power at the OP1dB drive
(x = 1), and a sweep adds the corner's op1db_drive_dbm to give dBm. The model
acts sample by sample, so neither the tone spacing nor the symbol rate changes
IM3 or the ACPR against the channel bandwidth. Both rates only name the
frequencies.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize, signal

from model import evm
from model.amplifier import ModelError, support_limit
from model.amplifier import check_support as amplifier_check_support

# Two tones
TONE_SPACING_HZ = 400e6
TWO_TONE_SAMPLES = 64
TONE_BINS = (-1, 1)
PRODUCT_BINS = (-3, 3)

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
    values = [complex(amplifier.g0), complex(amplifier.c1), complex(amplifier.c2)]
    if not all(math.isfinite(value.real) and math.isfinite(value.imag) for value in values):
        raise ModelError(f"model coefficients g0 {values[0]}, c1 {values[1]}, c2 {values[2]} are not finite")
    if values[0] == 0:
        raise ModelError("small-signal gain g0 is zero")


def check_support(amplifier, largest, record):
    amplifier_check_support(amplifier, largest, record, Refusal)


def output_db(amplifier):
    """Output power at the OP1dB drive, the reference of every power axis."""
    return 20 * math.log10(abs(amplifier.gain(1.0)))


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

    The record is two periods of the 400 MHz beat (5 ns at 12.8 GS/s), so the
    bins are 200 MHz apart. The tones sit on bins -1 and +1 and the products
    2 f1 - f2 and 2 f2 - f1 on bins -3 and +3. The model's highest product
    (fifth order, bins -5 and +5) stays well below the Nyquist bin.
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

    Write the input as e = a (u1 + u2) with u1 = exp(j w1 t), u2 = exp(j w2 t).
    The model output is y = G0 (e + c1 |e|^2 e + c2 |e|^4 e), and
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


def im3_at(amplifier, pout_per_tone_db):
    """Output power per tone (dB) and IM3 (dBc) with the tones set to pout_per_tone_db."""
    check_amplifier(amplifier)
    largest, limit = support_limit(amplifier)

    def per_tone(amplitude_each):
        return float(np.mean(tone_powers(amplifier.output(two_tone(amplitude_each)))[0]))

    amplitude_each = scale_for_power(per_tone, pout_per_tone_db, largest / 2, limit, "two-tone")
    return im3(amplifier, amplitude_each)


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
