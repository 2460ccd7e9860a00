import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("tuning_curves", ROOT / "doc" / "plots" / "tuning_curves.py")
tuning_curves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tuning_curves)


def write_bands(path, rows):
    path.write_text("band,f_fine0_hz,f_fine255_hz\n" + "".join(f"{b},{f0},{f1}\n" for b, f0, f1 in rows))
    return path


def test_band_table_reads_both_ends(tmp_path):
    rows = [(band, 4e9 - band * 4e7, 3.9e9 - band * 4e7) for band in range(64)]
    table = tuning_curves.read_bands(write_bands(tmp_path / "bands.csv", rows))
    assert table[0] == (4e9, 3.9e9)
    assert table[63] == pytest.approx((4e9 - 63 * 4e7, 3.9e9 - 63 * 4e7))


@pytest.mark.parametrize("rows", [
    [(band, 4e9, 3.9e9) for band in range(63)],
    [(band, 4e9, 3.9e9) for band in reversed(range(64))],
    [(band, 4e9, "nan" if band == 7 else 3.9e9) for band in range(64)],
    [(band, 4e9, -1.0 if band == 7 else 3.9e9) for band in range(64)],
])
def test_short_or_garbled_band_table_fails(tmp_path, rows):
    with pytest.raises(SystemExit):
        tuning_curves.read_bands(write_bands(tmp_path / "bands.csv", rows))
