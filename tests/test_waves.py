import numpy as np
import pytest

from sentry.waves import (
    MeasureError,
    crossings,
    differential_edges,
    frequency,
    mean_power,
    phase_errors,
    read,
)

# layout as ngspice 45 writes it, trailing blanks included
WRDATA = (
    " time            v(a)            i(v1)          \n"
    " 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
    " 1.00000000e-09  5.00000000e-01 -1.25000000e-04 \n"
    " 2.00000000e-09  1.00000000e+00 -2.50000000e-04 \n"
)


def write(tmp_path, text, name="wave.txt"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# read

def test_read_columns(tmp_path):
    data = read(write(tmp_path, WRDATA))
    assert list(data) == ["time", "v(a)", "i(v1)"]
    assert np.allclose(data["time"], [0, 1e-9, 2e-9], rtol=0, atol=1e-21)
    assert np.allclose(data["v(a)"], [0, 0.5, 1.0])
    assert np.allclose(data["i(v1)"], [0, -1.25e-4, -2.5e-4])


def test_read_skips_blank_lines(tmp_path):
    data = read(write(tmp_path, WRDATA + "\n\n"))
    assert len(data["time"]) == 3


@pytest.mark.parametrize(
    "text",
    [
        "",
        "\n  \n",
        " time            v(a)          \n",
        WRDATA + " 3.00000000e-09  1.00000000e+00\n",
        WRDATA + " 3.00000000e-09  1.0e+00  2.0e+00  4.0e+00\n",
        WRDATA.replace("5.00000000e-01", "5.0000xe-01"),
        WRDATA.replace("5.00000000e-01", "nan"),
        WRDATA.replace(" time ", " frequency "),
        WRDATA.replace("i(v1)", "v(a) "),
        WRDATA + WRDATA,
        "\n".join(WRDATA.splitlines()[1:]) + "\n",
    ],
    ids=[
        "empty",
        "blank",
        "header-only",
        "short-row",
        "long-row",
        "garbled-number",
        "nan",
        "not-time",
        "repeated-name",
        "appended-plot",
        "no-header",
    ],
)
def test_read_rejects(tmp_path, text):
    with pytest.raises(MeasureError):
        read(write(tmp_path, text))


def test_read_missing(tmp_path):
    with pytest.raises(MeasureError):
        read(str(tmp_path / "absent.txt"))


# crossings

TRIANGLE_T = [0.0, 1.0, 2.0, 3.0, 4.0]
TRIANGLE_V = [0.0, 2.0, 0.0, 2.0, 0.0]


def test_crossings_rise():
    assert np.allclose(crossings(TRIANGLE_T, TRIANGLE_V, 0.5, "rise"), [0.25, 2.25])


def test_crossings_fall():
    assert np.allclose(crossings(TRIANGLE_T, TRIANGLE_V, 0.5, "fall"), [1.75, 3.75])


def test_crossings_both():
    assert np.allclose(crossings(TRIANGLE_T, TRIANGLE_V, 0.5, "both"), [0.25, 1.75, 2.25, 3.75])


def test_crossings_interpolate_between_samples():
    assert np.allclose(crossings([0.0, 1.0], [0.0, 4.0], 1.0, "rise"), [0.25])
    assert np.allclose(crossings([0.0, 1.0], [4.0, 0.0], 3.0, "fall"), [0.25])


def test_crossings_sample_on_level():
    assert np.allclose(crossings([0, 1, 2], [0.0, 1.0, 2.0], 1.0, "rise"), [1.0])
    assert len(crossings([0, 1, 2], [0.0, 1.0, 0.0], 1.0, "both")) == 0
    assert len(crossings([0, 1, 2], [2.0, 1.0, 2.0], 1.0, "both")) == 0


def test_crossings_none():
    assert len(crossings(TRIANGLE_T, TRIANGLE_V, 3.0, "both")) == 0


@pytest.mark.parametrize(
    "t, v",
    [
        ([0.0, 1.0, 2.0], [0.0, 1.0]),
        ([0.0], [0.0]),
        ([], []),
        ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
        ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0]),
    ],
    ids=["lengths", "one-sample", "no-samples", "repeated-time", "time-backwards", "nan"],
)
def test_crossings_rejects(t, v):
    with pytest.raises(MeasureError):
        crossings(t, v, 0.5, "rise")


def test_crossings_rejects_edge_name():
    with pytest.raises(MeasureError):
        crossings(TRIANGLE_T, TRIANGLE_V, 0.5, "up")


# differential edges

def test_differential_edges():
    swing = np.array(TRIANGLE_V) - 0.5
    vp = 2.3 + 0.1 * swing
    vn = 2.3 - 0.1 * swing
    assert np.allclose(differential_edges(TRIANGLE_T, vp, vn, "rise"), [0.25, 2.25])
    assert np.allclose(differential_edges(TRIANGLE_T, vp, vn, "fall"), [1.75, 3.75])
    assert np.allclose(differential_edges(TRIANGLE_T, vn, vp, "rise"), [1.75, 3.75])


def test_differential_edges_rejects_lengths():
    with pytest.raises(MeasureError):
        differential_edges(TRIANGLE_T, TRIANGLE_V, TRIANGLE_V[:-1], "rise")


# frequency

def test_frequency_from_edges():
    assert frequency([0.0, 1e-9, 2e-9, 3e-9, 4e-9]) == pytest.approx(1e9, rel=1e-12)
    assert frequency([5e-9, 7e-9]) == pytest.approx(0.5e9, rel=1e-12)


def test_frequency_of_sine_rising_edges():
    f = 1.25e9
    t = np.linspace(0, 10 / f, 5001)
    v = 0.6 + 0.3 * np.sin(2 * np.pi * f * t + 0.3)
    assert frequency(crossings(t, v, 0.6, "rise")) == pytest.approx(f, rel=1e-5)


@pytest.mark.parametrize("edges", [[], [1e-9], [1e-9, 1e-9], [2e-9, 1e-9], [0.0, np.inf]])
def test_frequency_rejects(edges):
    with pytest.raises(MeasureError):
        frequency(edges)


# phase errors

def test_phase_errors_sign_and_nearest():
    reference = [0.0, 10.0, 20.0, 30.0]
    divided = [2.0, 9.0, 21.0, 33.0, -4.0]
    assert np.allclose(phase_errors(divided, reference), [2.0, -1.0, 1.0, 3.0, -4.0])


def test_phase_errors_unsorted_reference():
    assert np.allclose(phase_errors([9.0, 21.0], [20.0, 0.0, 10.0]), [-1.0, 1.0])


def test_phase_errors_single_reference():
    assert np.allclose(phase_errors([-3.0, 4.0], [1.0]), [-4.0, 3.0])


@pytest.mark.parametrize("divided, reference", [([], [1.0]), ([1.0], []), ([np.nan], [1.0])])
def test_phase_errors_rejects(divided, reference):
    with pytest.raises(MeasureError):
        phase_errors(divided, reference)


# mean power

def test_mean_power_constant_rails():
    t = np.linspace(0, 1e-8, 11)
    vddl = np.full(len(t), 1.2)
    supplies = [(2.5, np.full(len(t), 1e-3)), (vddl, np.full(len(t), 2e-3))]
    assert mean_power(t, supplies, 0, 1e-8) == pytest.approx(4.9e-3, rel=1e-12)


def test_mean_power_sign_follows_drawn_current():
    t = np.array([0.0, 1.0])
    assert mean_power(t, [(2.5, np.array([1e-3, 1e-3]))], 0, 1) == pytest.approx(2.5e-3)
    assert mean_power(t, [(2.5, np.array([-1e-3, -1e-3]))], 0, 1) == pytest.approx(-2.5e-3)


def test_mean_power_window_between_samples():
    t = np.array([0.0, 1.0, 2.0])
    current = np.array([0.0, 1.0, 2.0])
    assert mean_power(t, [(1.0, current)], 0.5, 1.5) == pytest.approx(1.0, rel=1e-12)
    assert mean_power(t, [(1.0, current)], 0.25, 0.75) == pytest.approx(0.5, rel=1e-12)
    assert mean_power(t, [(2.0, current)], 1.0, 2.0) == pytest.approx(3.0, rel=1e-12)


def test_mean_power_trapezoid_over_pulse():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    current = np.array([0.0, 0.0, 4.0, 0.0, 0.0])
    assert mean_power(t, [(1.0, current)], 0.0, 4.0) == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("t0, t1", [(-1.0, 1.0), (1.0, 3.0), (1.0, 1.0), (1.5, 0.5)])
def test_mean_power_rejects_window(t0, t1):
    t = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        mean_power(t, [(1.0, np.ones(3))], t0, t1)


def test_mean_power_rejects_inputs():
    t = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        mean_power(t, [], 0.0, 1.0)
    with pytest.raises(MeasureError):
        mean_power(t, [(1.0, np.ones(2))], 0.0, 1.0)
    with pytest.raises(MeasureError):
        mean_power(t, [(np.ones(2), np.ones(3))], 0.0, 1.0)
