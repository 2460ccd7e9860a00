import copy
import json

import numpy as np
import pytest

from benches.logic import ring_table
from benches.logic.ring_table import TableError

# a bank of 3 % a band from 4 GHz, fine 255 at 95 % of fine 0, and steps that fall with the
# band with a bump at every eighth band from band 4; codes 4 and 15 a little short of linear
TOP = [4e9 / 1.03 ** band for band in range(64)]
BOTTOM = [0.95 * value for value in TOP]
LSB_PPM = 201.1722
PRINTED = [*range(0, 64, 4), 63]


def step_one(band):
    return 100 - band / 2 + (10 if band % 8 == 4 else 0)


STEPS = {band: (step_one(band), 3.9 * step_one(band), 8 * step_one(band), 14.7 * step_one(band)) for band in PRINTED}


def row(unit):
    """Steps of codes 0 to 15 at a band whose unit steps unit ppm."""
    units = [0, 1, *(1 + 2.9 * step / 3 for step in (1, 2)), *(3.9 + 4.1 * step / 4 for step in range(4)),
             *(8 + 6.7 * step / 7 for step in range(8))]
    return [unit * value for value in units]


def known_figures():
    figures = {"fmax_ghz": 4.0, "fmin_ghz": BOTTOM[63] / 1e9,
               "fine_lsb_ppm_min": LSB_PPM, "fine_lsb_ppm_max": LSB_PPM,
               "preset_band_n31": 8, "preset_fine_n31": 100, "preset_band_n16": 30, "preset_fine_n16": 40}
    for band in (0, 31, 63):
        figures[f"fine_lsb_ppm_b{band}"] = LSB_PPM
    for band, (unit, *steps) in STEPS.items():
        figures[f"prop_unit_ppm_b{band}"] = unit
        for code, value in zip((4, 8, 15), steps):
            figures[f"prop_step_ppm_b{band}_c{code}"] = value
    return figures


def known_record():
    return {"run": {"bench": "dco", "corner": "tt", "out": "/tmp/known/dco_tt", "commit": "0" * 40},
            "figures": known_figures(), "bands": [[top, bottom] for top, bottom in zip(TOP, BOTTOM)]}


def log_text(figures):
    return "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())


def csv_text(rows):
    return "band,f_fine0_hz,f_fine255_hz\n" + "".join(
        f"{band},{top:.6e},{bottom:.6e}\n" for band, (top, bottom) in enumerate(rows))


# known answers

def test_known_figures_give_the_known_table():
    table = ring_table.generate(known_record())
    assert table["f_fine0"][5] == pytest.approx(4e9 / 1.03 ** 5, rel=1e-12)
    assert table["f_fine255"][63] == pytest.approx(0.95 * 4e9 / 1.03 ** 63, rel=1e-12)
    assert table["prop_bands"] == PRINTED
    assert table["prop_ppm"][0] == pytest.approx(row(100))
    assert table["prop_ppm"][12] == pytest.approx(row(104))
    assert table["prop_ppm"][2] == pytest.approx(row(104))
    assert table["prop_ppm"][16] == pytest.approx(row(92))
    assert table["prop_ppm"][62] == pytest.approx(row(217 / 3))
    assert table["presets"] == {"n31": [8, 100], "n16": [30, 40]}
    assert table["fine_lsb_ppm"] == {"0": LSB_PPM, "31": LSB_PPM, "63": LSB_PPM}


def test_table_says_what_made_it():
    table = ring_table.generate(known_record())
    first = next(iter(table))
    assert first == "made_by"
    assert table[first].startswith("benches/logic/ring_table.py from tests/cases/dco_figures_tt.json")
    assert "/tmp/known/dco_tt" in table[first] and "0" * 40 in table[first]


def test_ring_gives_each_segment_code_its_own_step():
    ring = ring_table.TableRing(ring_table.generate(known_record()))
    assert ring.frequency(16, 0, 0) == pytest.approx(TOP[16], rel=1e-12)
    assert ring.frequency(16, 255, 0) == pytest.approx(BOTTOM[16], rel=1e-12)
    for code, ppm in zip(range(16), row(92)):
        assert (1 - ring.frequency(16, 0, code) / TOP[16]) * 1e6 == pytest.approx(ppm, rel=1e-9)

    # each bit weighs its own units, so a code read in the wrong bit order gives another step
    assert ring.frequency(16, 0, 1) != ring.frequency(16, 0, 8)
    assert ring.frequency(16, 0, 2) != ring.frequency(16, 0, 4)

    # a fixed period a segment, so the step shrinks as the fine code slows the ring
    step_255 = (1 - ring.frequency(16, 255, 8) / ring.frequency(16, 255, 0)) * 1e6
    assert step_255 == pytest.approx(736 * 0.95, rel=1e-3)
    with pytest.raises(ValueError):
        ring.frequency(16, 0, 16)
    with pytest.raises(ValueError):
        ring.frequency(16, 0, -1)


def test_fine_for_inverts_the_table():
    ring = ring_table.TableRing(ring_table.generate(known_record()))
    assert ring.fine_for(20, ring.frequency(20, 77, 0)) == pytest.approx(77)


# missing or garbled figures

@pytest.mark.parametrize("name", ["fmax_ghz", "fmin_ghz", "fine_lsb_ppm_b31", "fine_lsb_ppm_max",
                                  "prop_step_ppm_b32_c8", "prop_step_ppm_b63_c15", "prop_unit_ppm_b28",
                                  "prop_step_ppm_b0_c4", "preset_band_n16",
                                  "preset_fine_n31"])
def test_missing_figure_fails(name):
    record = known_record()
    del record["figures"][name]
    with pytest.raises(TableError):
        ring_table.generate(record)


@pytest.mark.parametrize("band", [0, 24, 63])
def test_band_without_printed_steps_fails(band):
    record = known_record()
    del record["figures"][f"prop_unit_ppm_b{band}"]
    for code in (4, 8, 15):
        del record["figures"][f"prop_step_ppm_b{band}_c{code}"]
    with pytest.raises(TableError, match=f"bands \\[{band}\\]"):
        ring_table.generate(record)


def test_printed_bands_are_the_dco_bench_own():
    from benches import dco
    assert list(ring_table.PROP_BANDS) == list(dco.PROP_BANDS)
    assert list(ring_table.LSB_BANDS) == list(dco.LSB_BANDS)


@pytest.mark.parametrize("name, value", [
    ("fmax_ghz", 8.0), ("fmin_ghz", 0.5 * BOTTOM[63] / 1e9), ("fine_lsb_ppm_b0", 2 * LSB_PPM),
    ("fine_lsb_ppm_b63", LSB_PPM / 2), ("fine_lsb_ppm_min", 100.0),
    ("prop_step_ppm_b32_c15", 100.0), ("prop_step_ppm_b32_c4", 1e-3), ("prop_unit_ppm_b0", -100.0),
    ("prop_step_ppm_b0_c8", float("nan")), ("prop_step_ppm_b0_c8", "800"), ("prop_unit_ppm_b40", 100.0),
    ("prop_step_ppm_b40_c4", 700.0), ("preset_band_n31", 20), ("preset_fine_n16", 40.5),
    ("preset_fine_n16", 300)])
def test_garbled_figure_fails(name, value):
    record = known_record()
    record["figures"][name] = value
    with pytest.raises(TableError):
        ring_table.generate(record)


def test_garbled_band_table_fails():
    short = known_record()
    short["bands"] = short["bands"][:63]
    swapped = known_record()
    swapped["bands"][40] = swapped["bands"][40][::-1]
    text = known_record()
    text["bands"][3][0] = "4e9"
    for record in (short, swapped, text):
        with pytest.raises(TableError):
            ring_table.generate(record)


def test_figures_must_name_their_run():
    record = known_record()
    del record["run"]["out"]
    with pytest.raises(TableError, match="run"):
        ring_table.generate(record)


# capture of a run folder

def run_folder(tmp_path, log=None, rows=None):
    folder = tmp_path / "dco_tt" / "spec" / "dco" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("ngspice line\n" + (log if log is not None else log_text(known_figures())))
    (folder / "dco_bands.csv").write_text(csv_text(rows if rows is not None else known_record()["bands"]))
    return tmp_path / "dco_tt"


def test_capture_reads_the_printed_figures(tmp_path):
    record = ring_table.capture(run_folder(tmp_path), label="dco_tt")
    assert record["run"]["out"] == "dco_tt" and record["run"]["corner"] == "tt"
    assert record["figures"]["prop_step_ppm_b32_c8"] == 672.0
    assert record["figures"]["preset_band_n31"] == 8
    assert record["bands"][63][1] == pytest.approx(BOTTOM[63], rel=1e-6)
    table = ring_table.generate(record)
    assert table["prop_ppm"][16] == pytest.approx(row(92))


def test_capture_of_a_garbled_line_fails(tmp_path):
    log = log_text(known_figures()).replace("prop_unit_ppm_b0 = 100", "prop_unit_ppm_b0 = 1O0")
    with pytest.raises(TableError, match="prop_unit_ppm_b0"):
        ring_table.capture(run_folder(tmp_path, log=log))


def test_capture_without_a_figure_fails(tmp_path):
    log = log_text({key: value for key, value in known_figures().items() if key != "prop_step_ppm_b32_c4"})
    with pytest.raises(TableError, match="band 32"):
        ring_table.capture(run_folder(tmp_path, log=log))


def test_capture_of_a_short_band_table_fails(tmp_path):
    with pytest.raises(TableError):
        ring_table.capture(run_folder(tmp_path, rows=known_record()["bands"][:60]))


def test_capture_without_a_band_table_fails(tmp_path):
    folder = run_folder(tmp_path)
    next(folder.rglob("dco_bands.csv")).unlink()
    with pytest.raises(TableError, match="dco_bands.csv"):
        ring_table.capture(folder)


def test_capture_without_a_log_fails(tmp_path):
    folder = run_folder(tmp_path)
    next(folder.rglob("command.log")).unlink()
    with pytest.raises(TableError, match="log"):
        ring_table.capture(folder)


def test_figure_printed_twice_differently_fails():
    with pytest.raises(TableError, match="twice"):
        ring_table.read_figures("fmax_ghz = 4.0\nfmax_ghz = 4.1\n")


# the committed files

def test_committed_table_is_generated_from_the_committed_figures():
    figures = json.loads(ring_table.FIGURES.read_text())
    expected = json.loads(json.dumps(ring_table.generate(figures)))
    assert json.loads(ring_table.CASE.read_text()) == expected


def test_committed_figures_name_a_dco_run_at_tt():
    run = json.loads(ring_table.FIGURES.read_text())["run"]
    assert run["bench"] == "dco" and run["corner"] == "tt"
    assert run["out"] and len(run["commit"]) == 40


def test_committed_table_loads():
    ring = ring_table.TableRing(ring_table.load())
    assert ring.frequency(0, 0, 0) > ring.frequency(63, 255, 15) > 0


def test_table_not_made_by_the_generator_fails(tmp_path):
    table = ring_table.generate(known_record())
    table["made_by"] = "by hand"
    path = tmp_path / "ring.json"
    path.write_text(json.dumps(table))
    with pytest.raises(TableError):
        ring_table.load(path)


def test_short_table_fails(tmp_path):
    table = ring_table.generate(known_record())
    broken = copy.deepcopy(table)
    broken["f_fine255"] = broken["f_fine255"][:63]
    rows = copy.deepcopy(table)
    rows["prop_ppm"][10] = rows["prop_ppm"][10][1:]
    for content in (broken, rows):
        path = tmp_path / "ring.json"
        path.write_text(json.dumps(content))
        with pytest.raises(TableError):
            ring_table.load(path)
    assert np.isfinite(ring_table.TableRing(table).frequency(63, 255, 15))


def test_case_figures_with_segment_codes():
    path = ring_table.ROOT / "tests" / "cases" / "dco_figures_segments.json"
    table = ring_table.generate(json.loads(path.read_text()), source=path)
    assert table["made_by"].startswith("benches/logic/ring_table.py from tests/cases/dco_figures_segments.json")
    assert table["prop_ppm"][16] == pytest.approx(row(92), rel=1e-5)
    assert table["prop_ppm"][62] == pytest.approx(row(217 / 3), rel=1e-5)
    ring = ring_table.TableRing(table)
    steps = [(1 - ring.frequency(40, 0, code) / ring.frequency(40, 0, 0)) * 1e6 for code in range(16)]
    assert steps == sorted(steps) and steps[8] == pytest.approx(8 * 80, rel=1e-5)
