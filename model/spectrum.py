"""In-band SNDR of a single-bit stream with a known input tone."""

import math

import numpy as np

POINTS = 2 ** 16
OSR = 64
BAND_BINS = POINTS // (2 * OSR)

# A 4-term Blackman-Harris window spreads a tone on a bin over exactly +/-3
# bins, and DC over bins 0 to 3.
SIGNAL_BINS = 3
DC_BINS = 4
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)

# The loop delays the tone by a cycle or two, a fraction of a degree at 20 kHz.
# A bitstream whose tone is further off than this does not follow the input.
PHASE_TOLERANCE_DEG = 45.0


def blackman_harris(points=POINTS):
    angle = 2 * np.pi * np.arange(points) / points
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * np.cos(angle) + a2 * np.cos(2 * angle) - a3 * np.cos(3 * angle)


def bipolar(bits):
    """A bitstream of exactly POINTS values as +/-1, from 0/1 or +/-1."""
    if bits is None:
        raise ValueError("no bitstream given")
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or bits.size != POINTS:
        raise ValueError(f"a bitstream of {POINTS} values is needed, got shape {bits.shape}")
    if not np.all(np.isfinite(bits)):
        raise ValueError("the bitstream holds a value that is not finite")
    if np.all((bits == 0) | (bits == 1)):
        return 2 * bits - 1
    if np.all((bits == -1) | (bits == 1)):
        return bits
    raise ValueError(f"bitstream values must all be 0/1 or all be +/-1, found {np.unique(bits)[:6]}")


def tone_bin_ok(tone_bin):
    return (isinstance(tone_bin, (int, np.integer)) and
            DC_BINS + SIGNAL_BINS <= tone_bin <= BAND_BINS - SIGNAL_BINS)


def sndr_db(bits, tone_bin, tone_phase):
    """SNDR in dB of a bitstream that follows the input A*sin(2*pi*tone_bin*n/POINTS + tone_phase).

    n counts from the first value of bits. The noise is everything in the band
    up to fs/(2*OSR) outside the DC bins and the tone's bins. The tone in the
    bitstream must have the input's phase, so a polarity-swapped bitstream raises.
    """
    if not tone_bin_ok(tone_bin):
        raise ValueError(f"tone bin must be an integer from {DC_BINS + SIGNAL_BINS} to "
                         f"{BAND_BINS - SIGNAL_BINS}, got {tone_bin!r}")
    if not math.isfinite(tone_phase):
        raise ValueError(f"tone phase is not finite: {tone_phase}")
    values = bipolar(bits)

    spectrum = np.fft.rfft(values * blackman_harris())
    power = np.abs(spectrum[:BAND_BINS + 1]) ** 2
    tone = slice(tone_bin - SIGNAL_BINS, tone_bin + SIGNAL_BINS + 1)
    signal = float(np.sum(power[tone]))
    noise = float(np.sum(power[DC_BINS:])) - signal
    if not signal > 0 or not noise > 0:
        raise ValueError(f"signal power {signal:g} and noise power {noise:g} must both be positive")

    # sin(theta + phase) lands on the tone bin at the angle phase - 90 degrees
    offset = np.angle(spectrum[tone_bin] * np.exp(-1j * (tone_phase - np.pi / 2)), deg=True)
    if abs(offset) > PHASE_TOLERANCE_DEG:
        raise ValueError(f"the bitstream's tone is {offset:+.1f} degrees from the input's, "
                         "so it does not follow the input with positive sign")
    return 10 * math.log10(signal / noise)
