"""Production offset trim, from the codes around mid-scale alone."""

from dataclasses import dataclass

CODES = 64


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


@dataclass(frozen=True)
class Threshold:
    """The pair of neighbouring codes between which CODE9 changes with the inputs shorted."""

    low: int
    high: int
    rising: bool


def threshold_codes(msb_shorted):
    """Bisect the trim codes for the change of CODE9 with the inputs shorted.

    msb_shorted(code) is CODE9 for a zero differential input. CODE9 is 1 while
    the offset is negative, so a CODE9 that goes from 1 to 0 with the code
    means that the offset rises with the code.
    """
    at_low, at_high = msb_shorted(0), msb_shorted(CODES - 1)
    if at_low == at_high:
        raise TrimError(f"CODE9 is {int(at_low)} at both end codes with the inputs shorted, "
                        "so the offset lies outside the trim range")
    low, high = 0, CODES - 1
    while high - low > 1:
        middle = (low + high) // 2
        if msb_shorted(middle) == at_low:
            low = middle
        else:
            high = middle
    return Threshold(low, high, rising=bool(at_low))


@dataclass
class TrimResult:
    code: int
    offset: float
    estimates: dict
    threshold: Threshold


def production_trim(msb_shorted, measure, alpha, vlsb, resolution, step):
    """Pick the trim code from the CODE9 threshold and the MSB-transition DNL.

    measure(code) returns the Widths seen at that code, and step is the trim
    step that characterisation gives. We start at the threshold, where the
    offset is within about a step of zero, and move to the neighbour that the
    estimate points at while the estimate is over half the local step. A move
    stands only if the new code's own estimate is smaller, because the first
    decision's offset can differ from the later ones' and so shift the
    threshold by a code.
    """
    if not step > 0:
        raise TrimError(f"trim step {step!r} is not a step")
    estimates = {}

    def estimate(code):
        if code not in estimates:
            estimates[code] = estimate_offset(measure(code), alpha, vlsb, resolution)
        return estimates[code]

    threshold = threshold_codes(msb_shorted)
    rising = 1 if threshold.rising else -1
    current, local_step = threshold.low, step
    while abs(estimate(current)) > local_step / 2:
        neighbour = current + (-rising if estimate(current) > 0 else rising)
        if not 0 <= neighbour < CODES or abs(estimate(neighbour)) >= abs(estimate(current)):
            break
        local_step = abs(estimate(current) - estimate(neighbour))
        current = neighbour
    return TrimResult(current, estimates[current], dict(sorted(estimates.items())), threshold)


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
