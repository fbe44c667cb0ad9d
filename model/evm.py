"""64-QAM error vector magnitude through the behavioural model."""

import math

import numpy as np
from scipy import optimize, signal

from model.amplifier import FIT_HIGH_DB, ModelError, amplitude
from model.amplifier import check_support as amplifier_check_support

ROLLOFF = 0.35
OVERSAMPLING = 8
SPAN = 12  # symbols each side of the filter's centre
SYMBOLS = 16384
SEED = 1
BACKOFF_DB = 6.0


def qam64(count, rng):
    """Gray order does not matter for EVM, so the levels are drawn directly."""
    levels = np.array([-7, -5, -3, -1, 1, 3, 5, 7], dtype=float)
    symbols = rng.choice(levels, count) + 1j * rng.choice(levels, count)
    return symbols / math.sqrt(42)


def rrc_taps(rolloff=ROLLOFF, oversampling=OVERSAMPLING, span=SPAN):
    """Root-raised-cosine impulse response with unit energy."""
    t = np.arange(-span * oversampling, span * oversampling + 1) / oversampling
    taps = np.empty_like(t)
    for index, time in enumerate(t):
        if time == 0:
            taps[index] = 1 - rolloff + 4 * rolloff / math.pi
        elif abs(abs(4 * rolloff * time) - 1) < 1e-9:
            taps[index] = rolloff / math.sqrt(2) * (
                (1 + 2 / math.pi) * math.sin(math.pi / (4 * rolloff))
                + (1 - 2 / math.pi) * math.cos(math.pi / (4 * rolloff)))
        else:
            taps[index] = (math.sin(math.pi * time * (1 - rolloff))
                           + 4 * rolloff * time * math.cos(math.pi * time * (1 + rolloff))) / (
                math.pi * time * (1 - (4 * rolloff * time) ** 2))
    return taps / math.sqrt(np.sum(taps**2))


def transmit(symbols, taps=None, oversampling=OVERSAMPLING):
    """Pulse-shaped envelope with unit average power over the whole record."""
    taps = rrc_taps() if taps is None else taps
    impulses = np.zeros(len(symbols) * oversampling, dtype=complex)
    impulses[::oversampling] = symbols
    envelope = signal.fftconvolve(impulses, taps)
    return envelope / math.sqrt(np.mean(np.abs(envelope) ** 2))


def receive(envelope, count, taps=None, oversampling=OVERSAMPLING, span=SPAN):
    """Matched filter and one sample a symbol, at the symbol centres."""
    taps = rrc_taps() if taps is None else taps
    filtered = signal.fftconvolve(envelope, taps[::-1])
    delay = 2 * span * oversampling
    return filtered[delay:delay + count * oversampling:oversampling]


def evm_db_of_symbols(reference, received, guard=SPAN):
    """EVM after removing one best-fit complex gain, symbols at each end dropped."""
    reference = np.asarray(reference)[guard:len(reference) - guard]
    received = np.asarray(received)[guard:len(received) - guard]
    if len(reference) == 0 or len(reference) != len(received):
        raise ModelError("EVM needs equal, non-empty symbol records")
    if not np.all(np.isfinite(received)):
        raise ModelError("received symbols are not finite")
    gain = np.vdot(reference, received) / np.vdot(reference, reference)
    error = received - gain * reference
    return 10 * math.log10(np.sum(np.abs(error) ** 2) / np.sum(np.abs(gain * reference) ** 2))


def drive_for_backoff(amplifier, envelope, backoff_db=BACKOFF_DB):
    """Input scale that puts the average output power backoff_db below the output at x = 1."""
    target = abs(amplifier.gain(1.0)) ** 2 * 10 ** (-backoff_db / 10)

    def excess(scale):
        return np.mean(np.abs(amplifier.output(scale * envelope)) ** 2) - target

    ceiling = amplitude(FIT_HIGH_DB)
    if excess(ceiling) <= 0:
        raise ModelError(f"average output stays below {backoff_db:g} dB back-off up to the +3 dB drive")
    return optimize.brentq(excess, 1e-6, ceiling, xtol=1e-9)


def check_support(amplifier, largest):
    """The fitted polynomial holds only up to its output peak and the +3 dB drive."""
    amplifier_check_support(amplifier, largest, "EVM")


def evm(amplifier, symbols=SYMBOLS, seed=SEED, backoff_db=BACKOFF_DB):
    """EVM in dB and the largest input sample relative to the OP1dB drive."""
    rng = np.random.default_rng(seed)
    reference = qam64(symbols, rng)
    taps = rrc_taps()
    envelope = transmit(reference, taps)
    scale = drive_for_backoff(amplifier, envelope, backoff_db)
    drive = scale * envelope

    largest = float(np.max(np.abs(drive)))
    check_support(amplifier, largest)

    received = receive(amplifier.output(drive), symbols, taps)
    return evm_db_of_symbols(reference, received), largest
