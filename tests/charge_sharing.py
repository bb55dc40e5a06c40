"""A charge-sharing SAR after eq. 2 of the reference report, for synthetic transfer curves."""

import numpy as np

BITS = 10


def convert(vin, vos, alpha, vref=1.0, cap_errors=None, first_shift=0.0):
    """Codes of the inputs vin for a comparator offset vos.

    first_shift is added to the offset of the first decision alone, as a
    comparator that remembers its previous decisions would show it.
    """
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    caps = np.array([2.0 ** k for k in range(BITS - 1)])
    if cap_errors is not None:
        caps = caps * (1 + np.asarray(cap_errors))
    c_th_half = alpha * (2 ** (BITS - 1) - 1)
    charge = c_th_half * vin
    capacitance = np.full_like(vin, c_th_half)
    code = np.zeros(vin.shape, dtype=int)
    for bit in range(BITS - 1, -1, -1):
        shift = first_shift if bit == BITS - 1 else 0.0
        decision = charge / capacitance - vos - shift > 0
        code |= decision.astype(int) << bit
        if bit:
            cap = caps[bit - 1]
            charge = charge - np.where(decision, 1, -1) * cap * vref
            capacitance = capacitance + cap
    return code


def lowest_input_reaching(code, vos, alpha, low=-0.05, high=0.05, resolution=1e-8, **options):
    """Smallest input whose code is at least code, by bisection as a tester would search."""
    if convert(low, vos, alpha, **options)[0] >= code or convert(high, vos, alpha, **options)[0] < code:
        raise ValueError("bracket does not hold the transition")
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if convert(middle, vos, alpha, **options)[0] >= code:
            high = middle
        else:
            low = middle
    return high
