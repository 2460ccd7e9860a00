import math

import numpy as np
import pytest

from model import segments
from model.segments import TableError

SPEEDS = {"ss": 0.8, "tt": 1.0, "ff": 1.25}


def ring(speed, unit_top=40.0, unit_bottom=16.0, curve=0.0):
    """Band rails of 4.3 GHz times speed at band 0 falling 2.2 % a band, a unit that falls
    linearly across the bands, and a step of unit p + curve p^2."""
    top = 4.3e9 * speed / 1.022 ** np.arange(64)
    bottom = top / 1.033
    steps = {}
    for band in segments.STEP_BANDS:
        unit = unit_top + (unit_bottom - unit_top) * band / 63
        for code in segments.STEP_CODES:
            steps[f"{band}_{code}"] = unit * code + curve * code ** 2
    return {"out": f"speed {speed}", "steps": steps, "f_fine0_hz": top.tolist(), "f_fine255_hz": bottom.tolist()}


def bandwidth_points(scale, power=1.5, ratio_power=0.0):
    """Bandwidth of scale[corner] (step / 100 ppm)^power (N / 20)^ratio_power, in MHz."""
    points = []
    for corner, factor in scale.items():
        for ratio in (16, 20, 24, 28, 31):
            for step in (100.0, 150.0, 200.0):
                points.append({"corner": corner, "ratio": ratio, "step_ppm": step,
                               "bandwidth_mhz": factor * (step / 100) ** power * (ratio / 20) ** ratio_power})
    return points


def rows(report, corner):
    return {row["ratio"]: row for row in report if row["corner"] == corner}


def test_code_meets_the_aim_at_each_corner_band():
    figures = {corner: ring(speed) for corner, speed in SPEEDS.items()}
    scale = {"ss": 1.2, "tt": 1.2, "ff": 1.2}
    table, report = segments.build(figures, bandwidth_points(scale))
    aim = 100 * (segments.AIM_MHZ / 1.2) ** (1 / 1.5)
    for corner in SPEEDS:
        for ratio, row in rows(report, corner).items():
            assert row["aim_ppm"] == pytest.approx(aim, rel=1e-9)
            centre = row["band"] // 4 * 4 + 1.5
            unit = 40.0 + (16.0 - 40.0) * centre / 63
            best = min(range(1, 16), key=lambda code: abs(math.log(code * unit / aim)))
            assert row["code"] == best
            assert table[ratio - 16, row["band"] // 4] == best
    assert table.shape == (16, 16)


def test_each_corner_gets_its_own_aim():
    scale = {"ss": 1.0, "tt": 1.2, "ff": 1.5}
    report = segments.build({corner: ring(speed) for corner, speed in SPEEDS.items()}, bandwidth_points(scale))[1]
    for corner in SPEEDS:
        aim = 100 * (segments.AIM_MHZ / scale[corner]) ** (1 / 1.5)
        for row in rows(report, corner).values():
            assert row["aim_ppm"] == pytest.approx(aim, rel=1e-9)
    assert rows(report, "ss")[24]["step_ppm"] > 1.15 * rows(report, "ff")[24]["step_ppm"]


def test_a_doubled_unit_halves_the_code():
    scale = {"ss": 1.0, "tt": 1.0, "ff": 1.0}
    single = {corner: ring(speed, 20.0, 20.0) for corner, speed in SPEEDS.items()}
    double = {corner: ring(speed, 40.0, 40.0) for corner, speed in SPEEDS.items()}
    codes = rows(segments.build(single, bandwidth_points(scale))[1], "tt")
    halved = rows(segments.build(double, bandwidth_points(scale))[1], "tt")
    aim = 100 * segments.AIM_MHZ ** (1 / 1.5)
    assert codes[24]["code"] == round(aim / 20)
    assert halved[24]["code"] == round(aim / 40)


def test_bandwidth_growing_with_the_ratio_lowers_the_aim():
    figures = {corner: ring(speed) for corner, speed in SPEEDS.items()}
    flat = rows(segments.build(figures, bandwidth_points({"ss": 1, "tt": 1, "ff": 1}))[1], "tt")
    rising = rows(segments.build(figures, bandwidth_points({"ss": 1, "tt": 1, "ff": 1}, ratio_power=1.0))[1], "tt")
    assert rising[31]["aim_ppm"] < flat[31]["aim_ppm"]
    assert rising[16]["aim_ppm"] > flat[16]["aim_ppm"]
    assert rising[20]["aim_ppm"] == pytest.approx(flat[20]["aim_ppm"], rel=1e-9)


def test_the_compressive_step_is_followed():
    figures = {corner: ring(speed, 30.0, 30.0, curve=-0.8) for corner, speed in SPEEDS.items()}
    report = segments.build(figures, bandwidth_points({"ss": 1, "tt": 1, "ff": 1}))[1]
    for row in report:
        assert row["step_ppm"] == pytest.approx(30.0 * row["code"] - 0.8 * row["code"] ** 2, rel=1e-6)


def test_corner_labels_in_either_order():
    # the fast ring under the ss label: each corner's own band must still get its own aim
    scale = {"ss": 1.0, "tt": 1.2, "ff": 1.5}
    figures = {"ss": ring(1.25), "tt": ring(1.0), "ff": ring(0.8)}
    report = segments.build(figures, bandwidth_points(scale))[1]
    for corner in SPEEDS:
        aim = 100 * (segments.AIM_MHZ / scale[corner]) ** (1 / 1.5)
        for row in rows(report, corner).values():
            assert row["aim_ppm"] == pytest.approx(aim, rel=1e-9)
    ordered = segments.build({c: ring(s) for c, s in SPEEDS.items()}, bandwidth_points(scale))[1]
    assert rows(ordered, "ss")[31]["band"] < rows(report, "ss")[31]["band"]


def test_missing_or_garbled_figures_fail():
    points = bandwidth_points({"ss": 1, "tt": 1, "ff": 1})
    figures = {corner: ring(speed) for corner, speed in SPEEDS.items()}
    del figures["tt"]["steps"]["32_8"]
    with pytest.raises(TableError):
        segments.build(figures, points)
    figures = {corner: ring(speed) for corner, speed in SPEEDS.items()}
    figures["ss"]["steps"]["0_15"] = figures["ss"]["steps"]["0_4"]
    with pytest.raises(TableError):
        segments.build(figures, points)
    figures = {corner: ring(speed) for corner, speed in SPEEDS.items()}
    figures["ff"]["f_fine255_hz"][5] = figures["ff"]["f_fine0_hz"][5] * 1.01
    with pytest.raises(TableError):
        segments.build(figures, points)
    with pytest.raises(TableError):
        segments.build({corner: ring(speed) for corner, speed in SPEEDS.items()},
                       [point for point in points if point["corner"] != "ff"])


def test_run_figures_reads_a_run(tmp_path):
    folder = tmp_path / "spec" / "dco" / "tt"
    folder.mkdir(parents=True)
    lines = [f"prop_step_ppm_b{band}_c{code} = {10.0 * code + band}" for band in segments.STEP_BANDS
             for code in segments.STEP_CODES]
    (folder / "command.log").write_text("\n".join(["fmax_ghz = 4.0", *lines, ""]))
    table = ["band,f_fine0_hz,f_fine255_hz"] + [f"{band},{4e9 - band * 1e7},{3.9e9 - band * 1e7}" for band in range(64)]
    (folder / "dco_bands.csv").write_text("\n".join(table) + "\n")
    figures = segments.run_figures(tmp_path)
    assert figures["steps"]["32_8"] == pytest.approx(112.0)
    assert figures["f_fine255_hz"][63] == pytest.approx(3.9e9 - 63e7)
    (folder / "dco_bands.csv").write_text("\n".join([table[0], *table[2:], table[1]]) + "\n")
    with pytest.raises(TableError):
        segments.run_figures(tmp_path)
    (folder / "dco_bands.csv").write_text("\n".join(table) + "\n")
    (folder / "command.log").write_text("\n".join(lines[1:]))
    with pytest.raises(TableError):
        segments.run_figures(tmp_path)


def test_verilog_holds_every_entry():
    table = np.arange(256).reshape(16, 16) % 15 + 1
    text = segments.verilog(table)
    assert text.count(": code = 4'd") == 257
    assert "8'h3a: code = 4'd" + str(table[3, 10]) + ";" in text
    assert "8'ha3: code = 4'd" + str(table[10, 3]) + ";" in text
    assert text.splitlines()[0].startswith("// generated by model/segments.py")


def test_committed_table_matches_its_generator():
    import json
    stored = json.loads(segments.FIGURES.read_text())
    figures = {corner: stored[corner] for corner in segments.CORNERS}
    points = json.loads(segments.BANDWIDTH.read_text())["points"]
    table, _ = segments.build(figures, points)
    assert segments.TABLE.read_text() == segments.verilog(table)
