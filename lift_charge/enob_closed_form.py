"""ENOB of a charge-sharing SAR converter against comparator offset, without simulation.

Equation numbers are those of "Analysis of the Effect of Comparator Offset on
the ENOB of Charge-Sharing SAR ADCs" (Rabuske and Fernandes, 2016), section II.
"""

import math

import numpy as np

SINE_AMPLITUDE = 0.95


def check_arguments(offset, alpha, bits):
    check_scale(alpha, bits)
    if not math.isfinite(offset):
        raise ValueError(f"offset must be finite, not {offset!r}")


def check_scale(alpha, bits):
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or bits < 2:
        raise ValueError(f"bits must be an integer of at least 2, not {bits!r}")
    if not math.isfinite(alpha) or alpha <= 0:
        raise ValueError(f"alpha must be positive and finite, not {alpha!r}")


def lsb(alpha, bits=10, vref=1.0):
    check_scale(alpha, bits)
    if not math.isfinite(vref) or vref <= 0:
        raise ValueError(f"vref must be positive and finite, not {vref!r}")
    return vref / (alpha * (2 ** (bits - 1) - 1))


def msb_inl(offset, alpha, bits=10, vref=1.0):
    """phi_0 of eq. 24, in LSB."""
    check_arguments(offset, alpha, bits)
    return -offset / (alpha * lsb(alpha, bits, vref))


def max_dnl(offset, alpha, bits=10, vref=1.0):
    """|delta_max| of eq. 16, in LSB."""
    check_arguments(offset, alpha, bits)
    return abs(offset) / (alpha * lsb(alpha, bits, vref))


def cycle_of_code(codes, bits):
    """i(K) of eq. 3: the cycle that decides the transition into code K."""
    codes = np.asarray(codes, dtype=np.int64)
    lowest_one = codes & -codes
    return bits - 1 - np.log2(lowest_one).astype(np.int64)


def eta(cycle, alpha, bits):
    """Offset gain of a transition decided at a cycle, eq. 9 with eq. 15 for C0/C_TH."""
    half = 2 ** (bits - 1)
    return 1 + half / (alpha * (half - 1)) * (1 - 2.0 ** -np.asarray(cycle))


def search_thresholds(offset, alpha, bits=10, vref=1.0):
    """Input of each comparison node K = 1 .. 2^B - 1, eq. 4, in volts."""
    check_arguments(offset, alpha, bits)
    codes = np.arange(1, 2 ** bits)
    ideal = (codes - 2 ** (bits - 1)) * lsb(alpha, bits, vref)
    return ideal + eta(cycle_of_code(codes, bits), alpha, bits) * offset


def transitions(offset, alpha, bits=10, vref=1.0):
    """Lowest input that gives code K or above, K = 1 .. 2^B - 1, in volts.

    The binary search is monotonic, so a node's threshold is clamped by every
    ancestor on its path, the parent first and the MSB last. A node whose raw
    threshold lies beyond an ancestor's takes that ancestor's, and the codes in
    between go missing. That is the triangle of eqs. 25 to 28.
    """
    thresholds = search_thresholds(offset, alpha, bits, vref)
    codes = np.arange(1, 2 ** bits)
    cycles = cycle_of_code(codes, bits)
    result = thresholds.copy()
    for cycle in range(bits - 2, -1, -1):
        below = cycles > cycle
        shift = bits - 1 - cycle
        ancestor = ((codes >> (shift + 1)) << (shift + 1)) | (1 << shift)
        limit = thresholds[ancestor - 1]
        right = codes > ancestor
        result = np.where(below & right, np.maximum(result, limit), result)
        result = np.where(below & ~right, np.minimum(result, limit), result)
    return result


def transition_inl(offset, alpha, bits=10, vref=1.0):
    """INL of every transition against the endpoint line of eq. 19, in LSB.

    Without missing codes this is the binary-carry pattern of eqs. 21 and 22.
    """
    step = lsb(alpha, bits, vref)
    codes = np.arange(1, 2 ** bits)
    endpoint = (codes - 2 ** (bits - 1)) * step + eta(bits - 1, alpha, bits) * offset
    return (transitions(offset, alpha, bits, vref) - endpoint) / step


def dnl(offset, alpha, bits=10, vref=1.0):
    """DNL of codes 1 .. 2^B - 2, eq. 10, in LSB."""
    edges = transitions(offset, alpha, bits, vref)
    return np.diff(edges) / lsb(alpha, bits, vref) - 1


def sine_enob(offset, alpha, bits=10, vref=1.0, amplitude=SINE_AMPLITUDE, centre=0.0):
    """ENOB from a sine of the given fraction of full scale, (SINAD - 1.76 dB)/6.02 dB.

    Each code is weighted with its share of the sine's time, the integral of
    eq. 37 over the code, in place of the fixed psi of eq. 40. The fundamental
    is the part of the output that is linear in the input under that weighting,
    and the noise is the rest less its mean, as an FFT with the DC bin left out
    would see it.
    """
    check_arguments(offset, alpha, bits)
    if not 0 < amplitude <= 1:
        raise ValueError(f"amplitude must lie in (0, 1], not {amplitude!r}")
    peak = amplitude * vref / alpha
    if not math.isfinite(centre) or abs(centre) >= peak:
        raise ValueError(f"centre must be finite and inside the sine, not {centre!r}")

    # phase of each transition on a quarter-wave, clipped to the sine's range
    edges = np.clip((transitions(offset, alpha, bits, vref) - centre) / peak, -1.0, 1.0)
    phase = np.concatenate(([-math.pi / 2], np.arcsin(edges), [math.pi / 2]))
    codes = np.arange(2 ** bits, dtype=float)

    # moments of the code over a half period
    weight = np.diff(phase) / math.pi
    in_phase = -np.diff(np.cos(phase)) / math.pi
    mean = np.sum(codes * weight)
    power = np.sum(codes ** 2 * weight) - mean ** 2
    fundamental = 2 * np.sum(codes * in_phase)
    signal = fundamental ** 2 / 2
    noise = power - signal
    if noise <= 0:
        raise ArithmeticError("no noise left beside the fundamental")
    return (10 * math.log10(signal / noise) - 1.76) / 6.02


def report_enob(offset, alpha, bits=10, vref=1.0):
    """Eq. 40 of the reference report, with its fixed psi of 0.67."""
    phi = abs(msb_inl(offset, alpha, bits, vref))
    return bits - math.log(1 + 2.0 ** (3 - bits) * (4 / 9 * phi ** 3 + phi ** 2 + bits / 6 * phi), 4)

