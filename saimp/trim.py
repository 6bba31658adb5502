"""Production trim of the feedback capacitor"""

import dataclasses
import math

RESET_CODE = 16
CODES = range(32)
UNIT_NOMINAL = 103.2e-15
CF_AT_ZERO = 8.4e-12

# A code whose residual is below this fraction of the measured step is kept without reading its
# neighbour, because that neighbour lies at least 0.65 of a step from zero. The unit steps of the
# landed array agree within 0.5%, so the margin covers a step 30% short of the secant slope.
DECISIVE_FRACTION = 0.35


class TrimError(RuntimeError):
    """A trim that could not finish."""


@dataclasses.dataclass
class TrimResult:
    code: int
    residual_pct: float
    y_open: complex
    reads: list

    def kept_reads(self):
        """The 1 MHz reads at the kept code, by load."""
        return {load: value for load, code, value in self.reads if code == self.code}


def gain(y_ref_read, y_open_read, y_ref):
    """Read gain k at one code: a load Y reads as k (Y + Yopen)."""
    return (y_ref_read - y_open_read) / y_ref


def residual_pct(k):
    """|Z| error that a gain k leaves, in percent."""
    return 100.0 * (1.0 / abs(k) - 1.0)


def nominal_slope_pct(freq=1e6, rf=100e3, cf=10e-12, unit=UNIT_NOMINAL):
    """Change of the residual for one code, for the nominal unit capacitor."""
    w = 2 * math.pi * freq
    y = complex(1.0 / rf, w * cf)
    return 100.0 * w * unit * (w * cf) / abs(y) ** 2


def clamp(code):
    return max(CODES[0], min(CODES[-1], code))


def search(read, y_ref, start=RESET_CODE, slope_pct=None):
    """Find the code whose reference residual is nearest zero.

    read(load, code) returns the complex admittance read at 1 MHz, with load "open" or "ref".
    """
    slope_pct = slope_pct or nominal_slope_pct()
    reads = []

    def take(load, code):
        value = complex(read(load, code))
        if not (math.isfinite(value.real) and math.isfinite(value.imag)) or (load == "ref" and value == 0):
            raise TrimError(f"read of {load} at code {code} gave {value}")
        reads.append((load, code, value))
        return value

    # open and reference at the reset code
    open_start = take("open", start)
    ref_start = take("ref", start)
    k_start = gain(ref_start, open_start, y_ref)
    y_open_true = open_start / k_start

    def residual(code, ref_read):
        k = ref_read / (y_ref + y_open_true)
        return residual_pct(k)

    residuals = {start: residual(start, ref_start)}

    # first estimate with the nominal slope
    first = clamp(int(round(start - residuals[start] / slope_pct)))
    if first not in residuals:
        residuals[first] = residual(first, take("ref", first))

    # one secant step with the measured slope
    if first != start:
        slope = (residuals[first] - residuals[start]) / (first - start)
        if slope == 0 or not math.isfinite(slope):
            raise TrimError(f"no slope between codes {start} and {first}")
        estimate = first - residuals[first] / slope
    else:
        slope = slope_pct
        estimate = start - residuals[start] / slope
    if not math.isfinite(estimate):
        raise TrimError("secant step gave no code")

    # nearest code, then its neighbour across zero unless the step to it is plainly the larger
    best = clamp(int(round(estimate)))
    if best not in residuals:
        residuals[best] = residual(best, take("ref", best))
    if abs(residuals[best]) > DECISIVE_FRACTION * abs(slope):
        crossing = best - residuals[best] / slope
        other = clamp(best + (1 if crossing > best else -1))
        if other not in residuals:
            residuals[other] = residual(other, take("ref", other))
        best = min((best, other), key=lambda code: abs(residuals[code]))

    # open pads again at the kept code
    y_open = take("open", best)
    return TrimResult(code=best, residual_pct=residuals[best], y_open=y_open, reads=reads)
