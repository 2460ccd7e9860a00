import math

import numpy as np

KIND = "capacitance"
BAND_BITS = 6
BANDS = 64
FINE_CODES = 256
PROP_UNITS = 15

# measured table: five bands at both fine rails, mid-scale and three proportional codes
TABLE_BANDS = (0, 16, 32, 48, 63)
MID_BANDS = (0, 63)
PROP_BANDS = (0, 32, 63)
PROP_CODES = (4, 8, 15)


class FitError(ValueError):
    pass


def band_bits(band):
    return [band >> bit & 1 for bit in range(BAND_BITS)]


def table_codes():
    """(band, fine, proportional units) of every point the ring is fitted to."""
    codes = [(band, fine, 0) for band in TABLE_BANDS for fine in (0, FINE_CODES - 1)]
    codes += [(band, FINE_CODES // 2, 0) for band in MID_BANDS]
    codes += [(band, 0, code) for band in PROP_BANDS for code in PROP_CODES]
    return codes


class Ring:
    """Ring frequency from the capacitance of one node.

    The period is proportional to the node's capacitance. With p the proportional code in units,

        1 / f = k (C0 + C_band(band) + C_fine(band) fine + C_bow(band) fine (fine - 255)
                   + C_unit(band) p + C_curve(band) p^2)

    Everything is kept in units of k C, which is seconds. C_band is either the sum of six binary
    weights or a polynomial in the band code, whichever the points identify. The fine and
    proportional units sit on attenuating nodes that see the bank, so their capacitance may
    change with the band, as a polynomial in the band code, and the fine DAC's may bow with its
    code. The proportional code's four binary segments of 1, 2, 4 and 8 units share one divider
    node, whose capacitance grows with the units that are on, so each unit adds less than the one
    before and C_curve is negative.
    """

    def __init__(self, base_s, band_form, band_terms, fine_terms, unit_terms, bow_terms=(), curve_terms=()):
        if band_form not in ("binary", "polynomial"):
            raise FitError(f"unknown band form {band_form!r}")
        self.base_s = float(base_s)
        self.band_form = band_form
        self.band_terms = [float(value) for value in band_terms]
        self.fine_terms = [float(value) for value in fine_terms]
        self.unit_terms = [float(value) for value in unit_terms]
        self.bow_terms = [float(value) for value in bow_terms]
        self.curve_terms = [float(value) for value in curve_terms]
        if not self.fine_terms or not self.unit_terms:
            raise FitError("a ring needs fine and proportional terms")

    def band_capacitance(self, band):
        if self.band_form == "binary":
            return sum(weight * bit for weight, bit in zip(self.band_terms, band_bits(band)))
        return sum(term * band ** (power + 1) for power, term in enumerate(self.band_terms))

    def period(self, band, fine, prop_units):
        fine_unit = in_band(self.fine_terms, band)
        bow = in_band(self.bow_terms, band)
        unit = in_band(self.unit_terms, band)
        curve = in_band(self.curve_terms, band)
        return (self.base_s + self.band_capacitance(band) + fine_unit * fine + bow * fine * (fine - 255)
                + unit * prop_units + curve * prop_units ** 2)

    def frequency(self, band, fine, prop_units=0):
        period = self.period(band, fine, prop_units)
        if period <= 0:
            raise FitError(f"the fitted period at band {band}, fine {fine} is not positive")
        return 1.0 / period

    def prop_step_ppm(self, band, code, fine=128):
        """Frequency step, in ppm (positive), of the proportional code's units."""
        return (1 - self.frequency(band, fine, code) / self.frequency(band, fine, 0)) * 1e6

    def fine_lsb_ppm(self, band, fine=128):
        return (1 - self.frequency(band, fine + 1, 0) / self.frequency(band, fine, 0)) * 1e6

    def scaled(self, factor):
        """The same ring running factor times faster at every code."""
        return Ring(self.base_s / factor, self.band_form, [term / factor for term in self.band_terms],
                    [term / factor for term in self.fine_terms], [term / factor for term in self.unit_terms],
                    [term / factor for term in self.bow_terms], [term / factor for term in self.curve_terms])

    def to_dict(self):
        return {
            "kind": KIND,
            "base_s": self.base_s,
            "band_form": self.band_form,
            "band_terms": list(self.band_terms),
            "fine_terms": list(self.fine_terms),
            "unit_terms": list(self.unit_terms),
            "bow_terms": list(self.bow_terms),
            "curve_terms": list(self.curve_terms),
        }


def in_band(terms, band):
    return sum(term * band ** power for power, term in enumerate(terms))


def from_dict(spec):
    if not isinstance(spec, dict) or spec.get("kind") != KIND:
        raise FitError(f"unknown ring kind {spec.get('kind') if isinstance(spec, dict) else spec!r}")
    keys = ("base_s", "band_form", "band_terms", "fine_terms", "unit_terms")
    missing = [key for key in keys if key not in spec]
    if missing:
        raise FitError(f"ring description lacks {', '.join(missing)}")
    return Ring(*(spec[key] for key in keys), spec.get("bow_terms", ()), spec.get("curve_terms", ()))


def to_dict(ring):
    return ring.to_dict()


def check_points(points):
    if not isinstance(points, (list, tuple)) or not points:
        raise FitError("no ring points")
    rows = []
    for point in points:
        try:
            band, fine, prop = int(point["band"]), int(point["fine"]), int(point["prop_units"])
            frequency = float(point["freq_hz"])
        except (KeyError, TypeError, ValueError) as error:
            raise FitError(f"garbled ring point {point!r}") from error
        if not (0 <= band < BANDS and 0 <= fine < FINE_CODES and 0 <= prop <= PROP_UNITS):
            raise FitError(f"ring point {point!r} lies outside the codes")
        if not math.isfinite(frequency) or frequency <= 0:
            raise FitError(f"ring point {point!r} has no frequency")
        rows.append((band, fine, prop, frequency))
    return rows


def polynomial(bands, values, order):
    """Least-squares polynomial in the band code of at most order, lowered until the bands identify it."""
    bands = np.asarray(bands, dtype=float)
    values = np.asarray(values, dtype=float)
    for degree in range(min(order, len(set(bands.tolist())) - 1), -1, -1):
        matrix = np.vander(bands / 63.0, degree + 1, increasing=True)
        if np.linalg.matrix_rank(matrix) == degree + 1:
            solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
            return [term / 63.0 ** power for power, term in enumerate(solution)]
    raise FitError("no band to fit a polynomial to")


def proportional(steps):
    """Unit and curve of the proportional code, each a polynomial in the band code, from (band, code, step).

    Each band's step is p unit + p^2 curve, so each band needs two codes to tell the unit from the curve.
    """
    bands = sorted({band for band, _, _ in steps})
    units, curves = [], []
    for band in bands:
        codes = np.array([code for other, code, _ in steps if other == band], dtype=float)
        values = np.array([step for other, _, step in steps if other == band])
        if len(set(codes.tolist())) < 2:
            raise FitError(f"band {band} has one proportional code, which does not tell the unit from the curve")
        (unit, curve), *_ = np.linalg.lstsq(np.column_stack([codes, codes ** 2]), values, rcond=None)
        units.append(unit)
        curves.append(curve)
    return polynomial(bands, units, 2), polynomial(bands, curves, 2)


def fit(ring_points, tolerance_ppm=500.0, band_form=None):
    """Fit of the node's capacitance model to the measured periods, in three steps.

    The proportional and fine capacitances come from period differences at one band, which the
    bank's own error cancels from; the bank is fitted last to what they leave. A fit whose worst
    point misses by more than tolerance_ppm fails. The bank takes six binary weights where the
    bands identify them, else a polynomial; band_form="binary" makes the weights a must.
    """
    if band_form not in (None, "binary"):
        raise FitError(f"unknown band form {band_form!r}")
    rows = check_points(ring_points)
    periods = {(band, fine, prop): 1.0 / frequency for band, fine, prop, frequency in rows}
    bands = sorted({row[0] for row in rows})
    if len(bands) < 2:
        raise FitError("the ring points hold one band, so the bank is unknown")

    # proportional code against the same codes without it
    alone = sorted(key for key in periods if key[2] and (key[0], key[1], 0) not in periods)
    if alone:
        band, fine, code = alone[0]
        raise FitError(f"the proportional point at band {band}, fine {fine}, code {code} has no point without the code")
    steps = [(band, prop, period - periods[(band, fine, 0)]) for (band, fine, prop), period in periods.items() if prop]
    if not steps:
        raise FitError("the ring points hold no proportional code")
    unit_terms, curve_terms = proportional(steps)

    # fine slope and bow from fine codes at one band
    fine_rows, fine_values = [], []
    for band in bands:
        codes = sorted(fine for (other, fine, prop) in periods if other == band and prop == 0)
        for fine in codes[1:]:
            fine_rows.append((band, fine, codes[0]))
            fine_values.append(periods[(band, fine, 0)] - periods[(band, codes[0], 0)])
    if not fine_rows:
        raise FitError("the ring points hold one fine code, so the fine capacitance is unknown")
    fine_bands = sorted({band for band, _, _ in fine_rows})
    bowed_bands = sorted({band for band in fine_bands
                          if len([1 for other, _, _ in fine_rows if other == band]) >= 2})
    fine_order = min(4, len(fine_bands) - 1)
    bow_order = min(2, len(bowed_bands) - 1)
    columns = []
    for band, fine, start in fine_rows:
        row = [(fine - start) * band ** power for power in range(fine_order + 1)]
        row += [(fine * (fine - 255) - start * (start - 255)) * band ** power for power in range(bow_order + 1)]
        columns.append(row)
    matrix = np.array(columns, dtype=float)
    scale = np.abs(matrix).max(axis=0)
    scale[scale == 0] = 1
    if np.linalg.matrix_rank(matrix / scale) < matrix.shape[1]:
        raise FitError("the fine codes of the ring points do not identify the fine capacitance")
    solution, *_ = np.linalg.lstsq(matrix / scale, np.array(fine_values), rcond=None)
    solution = solution / scale
    fine_terms, bow_terms = list(solution[:fine_order + 1]), list(solution[fine_order + 1:])

    # the bank and the fixed load from what is left, binary weights where the bands identify them
    partial = Ring(0.0, "polynomial", [], fine_terms, unit_terms, bow_terms, curve_terms)
    left = {}
    for (band, fine, prop), period in periods.items():
        left.setdefault(band, []).append(period - partial.period(band, fine, prop))
    codes = sorted(left)
    base = np.array([np.mean(left[band]) for band in codes])
    binary = np.array([[1.0] + band_bits(band) for band in codes])
    if len(codes) >= BAND_BITS + 1 and np.linalg.matrix_rank(binary) == BAND_BITS + 1:
        weights, *_ = np.linalg.lstsq(binary, base, rcond=None)
        ring = Ring(weights[0], "binary", weights[1:], fine_terms, unit_terms, bow_terms, curve_terms)
    elif band_form == "binary":
        raise FitError(f"bands {codes} do not identify the six weights of the bank")
    else:
        terms = polynomial(codes, base, 4)
        ring = Ring(terms[0], "polynomial", terms[1:], fine_terms, unit_terms, bow_terms, curve_terms)

    misses = [abs(ring.period(band, fine, prop) * frequency - 1) * 1e6 for band, fine, prop, frequency in rows]
    if max(misses) > tolerance_ppm:
        raise FitError(f"the capacitance model misses a ring point by {max(misses):.0f} ppm")
    ring.residual_ppm = max(misses)
    ring.bands_measured = bands
    return ring


def binary_bank_error_ppm(*rails):
    """Worst distance (ppm) of six binary weights and a base, fitted to each rail's periods over every band.

    Each rail is the frequency of every band, 0 to 63, at one fine code.
    """
    bits = np.array([[1.0] + band_bits(band) for band in range(BANDS)])
    worst = 0.0
    for rail in rails:
        try:
            frequency = np.asarray(rail, dtype=float)
        except (TypeError, ValueError) as error:
            raise FitError(f"garbled rail {rail!r}") from error
        if frequency.shape != (BANDS,) or not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
            raise FitError("a rail needs a positive frequency at each of the 64 bands")
        period = 1 / frequency

        # relative weighting, so that the fast bands count as much as the slow ones
        weights, *_ = np.linalg.lstsq(bits / period[:, None], np.ones(BANDS), rcond=None)
        worst = max(worst, float(np.max(np.abs(bits @ weights / period - 1))) * 1e6)
    if not rails:
        raise FitError("no rail to fit")
    return worst
