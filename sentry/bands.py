import numpy as np

from sentry.waves import MeasureError

BANDS = 64


def _frequencies(values, label):
    values = np.asarray(values, dtype=float)
    if values.shape != (BANDS,):
        raise MeasureError(f"{label} has shape {values.shape}, need ({BANDS},)")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"nan or inf in {label}")
    if np.any(values <= 0):
        raise MeasureError(f"non-positive frequency in {label}")
    return values


def figures(f_fine0, f_fine255):
    top = _frequencies(f_fine0, "f_fine0")
    bottom = _frequencies(f_fine255, "f_fine255")

    # a fine code that raises f is a polarity fault, so it fails here instead of giving a figure
    span = top - bottom
    if np.any(span <= 0):
        wrong = np.nonzero(span <= 0)[0]
        raise MeasureError(f"fine code does not lower f in bands {wrong.tolist()}")

    step = top[:-1] - top[1:]
    overlap = top[1:] - bottom[:-1]
    overlap_pct = 100 * overlap / np.maximum(span[:-1], span[1:])

    # the last band has no step below it, so it is judged against the step above
    band_step = step[np.minimum(np.arange(BANDS), BANDS - 2)]
    positive = band_step > 0
    if not np.any(positive):
        raise MeasureError("no band step lowers f")

    return {
        "fmax_ghz": float(top[0] / 1e9),
        "fmin_ghz": float(bottom[-1] / 1e9),
        "overlap_min_pct": float(np.min(overlap_pct)),
        "fine_span_bands": float(np.min(span[positive] / band_step[positive])),
        "nonmonotonic_steps": int(np.sum(step <= 0)),
    }
