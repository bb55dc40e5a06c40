"""Production offset trim, from the codes around mid-scale alone."""

from dataclasses import dataclass

CODES = 64
FIRST_PROBE = 16
SECOND_PROBE = 48


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Widths:
    """Widths of codes 511 and 512 in volts, as a ramp across mid-scale shows them."""

    below: float
    above: float


def estimate_offset(widths, alpha, vlsb, resolution):
    """Comparator offset from the widths of the two codes beside the MSB transition.

    Both widths carry the capacitor error of the MSB alike, so their difference
    cancels it. Once the offset passes alpha LSB one code is missing and its width
    stays at zero; the other width alone then gives the offset.
    """
    for width in (widths.below, widths.above):
        if not width >= 0:
            raise TrimError(f"code width {width!r} is not a width")
    if widths.below <= resolution and widths.above <= resolution:
        raise TrimError("codes 511 and 512 are both missing")
    if widths.below <= resolution:
        return alpha * (widths.above - vlsb)
    if widths.above <= resolution:
        return -alpha * (widths.below - vlsb)
    return alpha * (widths.above - widths.below) / 2


@dataclass
class TrimResult:
    code: int
    offset: float
    estimates: dict


def production_trim(measure, alpha, vlsb, resolution):
    """Pick the trim code whose estimated offset is smallest.

    measure(code) returns the Widths seen at that code. Two probe codes give a
    line, its zero is measured, and then we step towards the smaller estimate
    until both neighbours of the best code give larger ones. The trim is not
    exactly linear, and a large offset is seen only through one code, so the
    line alone can land several codes off.
    """
    estimates = {}

    def estimate(code):
        if code not in estimates:
            estimates[code] = estimate_offset(measure(code), alpha, vlsb, resolution)
        return estimates[code]

    low, high = estimate(FIRST_PROBE), estimate(SECOND_PROBE)
    if high == low:
        raise TrimError("the trim does not move the offset")
    gain = (high - low) / (SECOND_PROBE - FIRST_PROBE)
    best = walk_to_smallest(estimate, round(FIRST_PROBE - low / gain))
    return TrimResult(best, estimates[best], dict(sorted(estimates.items())))


def walk_to_smallest(evaluate, start):
    """From start, step to the neighbour with the smaller |evaluate| until neither
    neighbour is smaller. evaluate should cache, as each code is asked more than once."""
    best = min(max(start, 0), CODES - 1)
    while True:
        neighbours = [code for code in (best - 1, best + 1) if 0 <= code < CODES]
        better = min(neighbours, key=lambda code: abs(evaluate(code)))
        if abs(evaluate(better)) >= abs(evaluate(best)):
            return best
        best = better
