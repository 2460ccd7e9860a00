import numpy as np

from sentry import waves
from sentry.waves import MeasureError


def _points(codes, frequencies):
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.ndim != 1 or codes.shape != frequencies.shape:
        raise MeasureError(f"codes have shape {codes.shape}, frequencies {frequencies.shape}")
    if len(codes) < 2:
        raise MeasureError(f"{len(codes)} points, need at least 2")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(frequencies))):
        raise MeasureError("nan or inf in codes or frequencies")
    if np.any(frequencies <= 0):
        raise MeasureError("non-positive frequency")
    if len(np.unique(codes)) != len(codes):
        raise MeasureError("repeated code")
    return codes, frequencies


def period_polynomial(codes, frequencies, origin):
    """Period in s against code - origin, as coefficients (c0, c1, c2) of rising power.

    Three points or more give a quadratic (least squares beyond three), two a line with c2 = 0.
    """
    codes, frequencies = _points(codes, frequencies)
    degree = min(2, len(codes) - 1)
    rising = np.polyfit(codes - float(origin), 1 / frequencies, degree)[::-1]
    return tuple(float(c) for c in np.pad(rising, (0, 3 - len(rising))))


def period(polynomial, offset):
    c0, c1, c2 = polynomial
    return c0 + c1 * offset + c2 * offset * offset


def code_for(polynomial, origin, target_hz, low, high):
    """The code between low and high at which the period polynomial gives target_hz."""
    c0, c1, c2 = (float(c) for c in polynomial)
    if not (target_hz > 0 and np.isfinite(target_hz)):
        raise MeasureError(f"target {target_hz} is not a positive frequency")
    wanted = 1 / target_hz
    roots = np.roots([c2, c1, c0 - wanted]) if c2 != 0 else np.roots([c1, c0 - wanted])
    codes = [float(r.real) + origin for r in np.atleast_1d(roots) if abs(r.imag) < 1e-9 * (1 + abs(r.real))]
    inside = [code for code in codes if low <= code <= high]
    if not inside:
        raise MeasureError(f"no code in [{low}, {high}] gives {target_hz / 1e9:.6g} GHz")
    return min(inside, key=lambda code: abs(code - origin))


def edge_delay(launch, arrive):
    """Mean time from the latest launch edge before each arriving edge."""
    launch = np.sort(np.asarray(launch, dtype=float))
    arrive = np.asarray(arrive, dtype=float)
    if launch.ndim != 1 or arrive.ndim != 1 or len(launch) == 0 or len(arrive) == 0:
        raise MeasureError("no launch or no arriving edges")
    if not (np.all(np.isfinite(launch)) and np.all(np.isfinite(arrive))):
        raise MeasureError("nan or inf in edges")
    index = np.searchsorted(launch, arrive, side="left") - 1
    if np.any(index < 0):
        raise MeasureError("an arriving edge comes before every launch edge")
    return float(np.mean(arrive - launch[index]))


def settling(divided, reference, output, target_hz, settled):
    """Lock figures of a settling run.

    divided: the divided clock's edges from the first comparison on; reference: the reference
    edges at the same point; output: the oscillator's rising edges. Returns the magnitude of the
    first phase error, the largest magnitude over the last settled comparisons, both in s, and
    the magnitude of the mean output frequency over those comparisons against target_hz, in ppm.
    final_spread is half the peak-to-peak error over the settled comparisons.
    """
    divided = np.asarray(divided, dtype=float)
    output = np.asarray(output, dtype=float)
    if len(divided) < settled + 1:
        raise MeasureError(f"{len(divided)} divided edges, need more than {settled}")
    errors = waves.phase_errors(divided, reference)

    start, stop = divided[-settled - 1], divided[-1]
    inside = output[(output >= start) & (output <= stop)]
    if len(inside) < 3:
        raise MeasureError(f"{len(inside)} output edges in the settled window")
    spacing = np.median(np.diff(inside))
    if inside[0] - start > 2 * spacing or stop - inside[-1] > 2 * spacing:
        raise MeasureError("output edges do not cover the settled window")
    frequency = waves.frequency(inside)
    return {
        "initial_phase": float(abs(errors[0])),
        "final_phase": float(np.max(np.abs(errors[-settled:]))),
        "final_spread": float(np.ptp(errors[-settled:]) / 2),
        "freq_error_ppm": float(abs(frequency / target_hz - 1) * 1e6),
        "errors": errors,
    }


def decision_threshold(errors, late):
    """Phase error at which a bang-bang detector's decision turns, from its decisions in a run.

    late is true where the detector called the divided clock late. The threshold is the midpoint
    of the split of the sorted errors that disagrees with the fewest decisions.
    """
    errors = np.asarray(errors, dtype=float)
    late = np.asarray(late, dtype=bool)
    if errors.ndim != 1 or errors.shape != late.shape:
        raise MeasureError(f"errors have shape {errors.shape}, decisions {late.shape}")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("nan or inf in errors")
    if np.all(late) or not np.any(late):
        raise MeasureError("every decision is the same, so no threshold is crossed")

    order = np.argsort(errors)
    errors, late = errors[order], late[order]
    below_late = np.concatenate(([0], np.cumsum(late)))
    above_early = np.concatenate((np.cumsum((~late)[::-1])[::-1], [0]))
    wrong = below_late + above_early
    split = int(np.argmin(wrong[1:-1])) + 1
    if wrong[split] > len(errors) / 4:
        raise MeasureError(f"{wrong[split]} of {len(errors)} decisions disagree with any threshold")
    return float((errors[split - 1] + errors[split]) / 2)
