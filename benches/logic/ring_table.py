import json
import sys
from pathlib import Path

import numpy as np

CASE = Path(__file__).resolve().parents[2] / "tests" / "cases" / "logic_ring_tt.json"

# figures that the dco bench printed at tt (README, oscillator bench)
DCO_TT = {
    "f_band0_fine0_ghz": 4.046,
    "f_band63_fine255_ghz": 1.148,
    "fine_lsb_ppm": {0: 254.0, 31: 135.0, 63: 85.0},
    "prop_unit_ppm": {0: 28.1, 63: 12.1},
}


def interpolate(points, bands):
    known = sorted(points.items())
    return np.interp(bands, [band for band, _ in known], [value for _, value in known])


def generate(figures=DCO_TT):
    """Period linear in band and fine, as a capacitive load gives, fitted to the printed ends.
    The fine LSB is taken as a share of the band's period at fine 0."""
    bands = np.arange(64)
    lsb = interpolate(figures["fine_lsb_ppm"], bands) * 1e-6
    period_top = 1 / (figures["f_band0_fine0_ghz"] * 1e9)
    period_bottom = 1 / (figures["f_band63_fine255_ghz"] * 1e9)

    # band 63 at fine 0 follows from its fine span, the fine LSB being a share of that period
    period_63 = period_bottom / (1 + 255 * lsb[63])
    band_step = (period_63 - period_top) / 63
    period_fine0 = period_top + band_step * bands
    period_fine255 = period_fine0 * (1 + 255 * lsb)
    return {
        "source": "dco bench figures at tt: band 0 fine 0, band 63 fine 255, fine LSB at bands "
                  "0, 31 and 63, proportional unit at bands 0 and 63; linear in between",
        "f_fine0": [1 / period for period in period_fine0],
        "f_fine255": [1 / period for period in period_fine255],
        "prop_ppm": list(interpolate(figures["prop_unit_ppm"], bands)),
    }


def load(path=CASE):
    table = json.loads(Path(path).read_text())
    for key in ("f_fine0", "f_fine255", "prop_ppm"):
        if len(table.get(key, [])) != 64:
            raise ValueError(f"{path}: {key} must hold 64 bands")
    return table


class TableRing:
    """Ring from a table of 64 bands; the period is linear in the fine code within a band."""

    def __init__(self, table):
        self.period_fine0 = 1 / np.asarray(table["f_fine0"], dtype=float)
        self.period_fine255 = 1 / np.asarray(table["f_fine255"], dtype=float)
        self.prop_ppm = np.asarray(table["prop_ppm"], dtype=float)

    def frequency(self, band, fine, prop_units):
        period = self.period_fine0[band] + (self.period_fine255[band] - self.period_fine0[band]) * fine / 255
        return (1 - self.prop_ppm[band] * 1e-6 * prop_units) / period

    def fine_for(self, band, frequency):
        """Fine code, unbounded and fractional, that gives the frequency at the band."""
        span = self.period_fine255[band] - self.period_fine0[band]
        return 255 * (1 / frequency - self.period_fine0[band]) / span


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else CASE
    target.write_text(json.dumps(generate(), indent=1) + "\n")
