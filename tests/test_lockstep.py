import numpy as np
import pytest

from benches import lockstep
from sentry import fit, spice
from sentry.waves import MeasureError

RING_PERIOD = 1 / lockstep.TARGET_HZ
DELAY = 26e-12


def ring_edges(count=400, start=1e-9, period=RING_PERIOD):
    return start + np.arange(count) * period


def divided_from(ring, counts, first=3):
    """Divided edges a fixed delay after the ring edges that close each count."""
    positions = first + np.concatenate(([0], np.cumsum(counts)))
    return ring[positions] + DELAY


def test_whole_periods_count_no_error():
    ring = ring_edges()
    divided = divided_from(ring, [31] * 11)
    assert lockstep.ring_counts(divided, ring).tolist() == [31] * 11
    assert lockstep.count_errors(divided, ring) == 0


def test_short_and_long_periods_count():
    ring = ring_edges()
    divided = divided_from(ring, [31, 30, 31, 32, 31, 31])
    assert lockstep.count_errors(divided, ring) == 2
    assert lockstep.ring_counts(divided, ring).tolist() == [31, 30, 31, 32, 31, 31]


def test_half_ratio_is_an_error_every_period():
    ring = ring_edges()
    divided = divided_from(ring, [16] * 8)
    assert lockstep.count_errors(divided, ring) == 8


def test_count_needs_ring_edges_over_the_periods():
    ring = ring_edges(count=100)
    divided = divided_from(ring_edges(), [31] * 5)
    with pytest.raises(MeasureError):
        lockstep.count_errors(divided, ring)
    with pytest.raises(MeasureError):
        lockstep.count_errors(divided, np.array([]))
    with pytest.raises(MeasureError):
        lockstep.count_errors(divided[:1], ring_edges())


def test_period_frequencies_follow_the_divided_periods():
    fast = lockstep.TARGET_HZ * (1 + 100e-6)
    slow = lockstep.TARGET_HZ * (1 - 300e-6)
    divided = np.cumsum([1.8e-9, lockstep.RATIO / fast, lockstep.RATIO / slow])
    found = lockstep.period_frequencies(divided)
    assert found[0] == pytest.approx(fast, rel=1e-9)
    assert found[1] == pytest.approx(slow, rel=1e-9)
    assert lockstep.period_frequencies(divided, ratio=16)[0] == pytest.approx(fast * 16 / 31, rel=1e-9)


def test_period_frequencies_need_ordered_edges():
    with pytest.raises(MeasureError):
        lockstep.period_frequencies(np.array([1.8e-9]))
    with pytest.raises(MeasureError):
        lockstep.period_frequencies(np.array([11.8e-9, 1.8e-9]))


def test_corrections_take_the_sign_about_the_neutral_frequency():
    neutral = lockstep.TARGET_HZ
    frequencies = neutral * (1 + np.array([14e-6, -14e-6, 200e-6, -1e-6]))
    assert lockstep.corrections(frequencies, neutral).tolist() == [1, -1, 1, -1]


def test_late_decisions_with_faster_ring_are_right():
    assert lockstep.wrong_corrections([1] * 10, [1] * 10) == 0
    assert lockstep.wrong_corrections([-1] * 10, [-1] * 10) == 0


def test_swapped_sign_is_wrong_every_cycle():
    assert lockstep.wrong_corrections([1] * 10, [-1] * 10) == 10
    assert lockstep.wrong_corrections([-1] * 10, [1] * 10) == 10


def test_one_wrong_cycle_in_either_position():
    signs = [1] * 10
    signs[2] = -1
    assert lockstep.wrong_corrections([1] * 10, signs) == 1
    signs = [1] * 10
    signs[9] = -1
    assert lockstep.wrong_corrections([1] * 10, signs) == 1


def test_absent_correction_is_wrong():
    signs = [1] * 10
    signs[4] = 0
    assert lockstep.wrong_corrections([1] * 10, signs) == 1


def test_decisions_must_be_late_or_early_and_match_in_number():
    with pytest.raises(MeasureError):
        lockstep.wrong_corrections([1, 0, 1], [1, 1, 1])
    with pytest.raises(MeasureError):
        lockstep.wrong_corrections([1] * 10, [1] * 9)
    with pytest.raises(MeasureError):
        lockstep.wrong_corrections([], [])


def test_decisions_read_from_the_levels():
    t = np.linspace(0, 100e-9, 1001)
    level = np.where((t // 10e-9) % 2 == 0, 1.2, 0.0)
    times = 2.5e-9 + np.arange(4) * 10e-9
    assert lockstep.decisions_at(times, t, level, 1.2).tolist() == [1, -1, 1, -1]


def test_decision_between_levels_fails():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        lockstep.decisions_at(np.array([5e-9]), t, np.full_like(t, 0.6), 1.2)


def test_step_sign_and_size():
    target = lockstep.TARGET_HZ
    assert lockstep.step_ppm(target * (1 + 14e-6), target * (1 - 14e-6)) == pytest.approx(28, rel=1e-6)
    assert lockstep.step_ppm(target * (1 - 14e-6), target * (1 + 14e-6)) == pytest.approx(-28, rel=1e-6)


def test_model_error(capsys):
    assert lockstep.report_model_error(28.0, 25.0) == pytest.approx(12.0)
    assert "model_error_pct = 12" in capsys.readouterr().out
    assert lockstep.report_model_error(28.0, 56.0) == pytest.approx(50.0)
    assert lockstep.report_model_error(56.0, 28.0) == pytest.approx(100.0)


def test_model_error_of_opposite_sign_is_large():
    assert lockstep.report_model_error(-28.0, 28.0) == pytest.approx(200.0)


def test_model_error_needs_a_prediction():
    with pytest.raises(MeasureError):
        lockstep.report_model_error(28.0, 0.0)
    with pytest.raises(MeasureError):
        lockstep.report_model_error(28.0, float("nan"))


def test_fitted_codes_land_on_the_target():
    # a ring of 0.5 % a fine code step and 40 ppm a proportional unit
    from model import ring
    fitted = ring.Ring(1 / 4.0e9, "polynomial", [1 / 4.0e9 * 0.02], [1 / 4.0e9 * 0.0005], [1 / 4.0e9 * 40e-6])
    codes = lockstep.fitted_codes(fitted)
    assert fitted.frequency(codes["band"], codes["fine"]) == pytest.approx(3.1e9, rel=0.003)
    assert 1 / fit.period(codes["polynomial"], 0) == pytest.approx(fitted.frequency(codes["band"], codes["fine"]))
    assert codes["prop_unit"] == pytest.approx(40e-6 / (1 + 0.02 * codes["band"] + 0.0005 * codes["fine"]), rel=0.01)


def test_segments_read_from_the_enables():
    t = np.array([0.0, 1e-9, 2e-9])
    high, low = np.full(3, 1.2), np.zeros(3)
    assert lockstep.segments_at(1e-9, t, [high, low, low, low], 1.2) == 1
    assert lockstep.segments_at(1e-9, t, [low, high, low, low], 1.2) == 2
    assert lockstep.segments_at(1e-9, t, [low, low, low, high], 1.2) == 8
    assert lockstep.segments_at(1e-9, t, [high, low, high, low], 1.2) == 5
    assert lockstep.segments_at(1e-9, t, [low, high, low, high], 1.2) == 10
    with pytest.raises(MeasureError):
        lockstep.segments_at(1e-9, t, [np.full(3, 0.6), low, low, low], 1.2)
    with pytest.raises(MeasureError):
        lockstep.segments_at(1e-9, t, [high, low], 1.2)


def test_placement_late_and_early():
    divided = np.array([1.8e-9, 11.8e-9, 21.8e-9])
    reference = np.array([0.563e-9, 10.563e-9, 20.563e-9])
    for direction in (1, -1):
        error = direction * lockstep.HELD_ERROR
        delay, first, lag = lockstep.placement(divided, reference, 0.0, error, lockstep.THIRD_EDGE_AFTER)
        arrival = delay + lag + 2 * lockstep.PERIOD
        assert first == pytest.approx(21.8e-9)
        assert first - arrival == pytest.approx(error, abs=1e-15)
        _, first, _ = lockstep.placement(divided, reference, 0.0, error)
        assert first == pytest.approx(11.8e-9)


def test_placement_needs_edges():
    with pytest.raises(MeasureError):
        lockstep.placement(np.array([1.8e-9, 11.8e-9]), np.array([0.5e-9, 10.5e-9]), 0.0, 35e-12,
                           lockstep.THIRD_EDGE_AFTER)
    with pytest.raises(MeasureError):
        lockstep.placement(np.array([1.8e-9, 5.8e-9]), np.array([0.5e-9, 10.5e-9]), 0.0, 35e-12)
    with pytest.raises(MeasureError):
        lockstep.placement(np.array([1.8e-9, 11.8e-9, 21.8e-9]), np.array([]), 0.0, 35e-12)


def test_logic_starts_in_tracking_at_the_lock_codes():
    settings = lockstep.cosim_parameters({"band": 8, "fine": 125})
    assert "RESET_CTRL=69" in settings
    assert "RESET_PRESET_BAND=8" in settings and "RESET_PRESET_FINE=125" in settings
    assert "RESET_RATIO=15" in settings and "CODES_FROM_RESET=1" in settings


def test_body_places_step_and_start():
    text = lockstep.body(1.2e-9, 0.5e-9, 120e-9, ["v(x)"], {"mask_p0": 1}, ".ic v(a)=1")
    assert "window" not in text
    assert f"{lockstep.STEP:.3e}" in text
    assert text.index(".ic v(a)=1") > text.index(f".include {lockstep.DECK}")


def operating_point_log(bias="1.0625957577e+00"):
    return f"""Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
band0 = 0.0000000000e+00
xpll.nb_dco = {bias}
xpll.xbias.b1 = 7.2702045881e-01
vvdd#branch = -1.1e-02
n.xpll.xbias.xm3.nsg13_hv_nmos#bi = 3.8e-13
"""


def test_initial_conditions_of_every_plain_node():
    lines = lockstep.initial_conditions(operating_point_log()).splitlines()
    assert lines == [".ic v(band0)=0.0000000000e+00", ".ic v(xpll.nb_dco)=1.0625957577e+00",
                     ".ic v(xpll.xbias.b1)=7.2702045881e-01"]


def test_initial_conditions_refuse_a_garbled_or_missing_point():
    with pytest.raises(MeasureError):
        lockstep.initial_conditions(operating_point_log(bias="nan"))
    with pytest.raises(MeasureError):
        lockstep.initial_conditions(operating_point_log(bias="1.06e+00x"))
    with pytest.raises(MeasureError):
        lockstep.initial_conditions("band0 = 0.0\n")
    with pytest.raises(MeasureError):
        lockstep.initial_conditions("")


def fitted_ring(lsb=100e-6, fine=125):
    period = 1 / lockstep.TARGET_HZ
    return {"polynomial": (period, period * lsb, 0.0), "origin": fine, "fine": fine, "band": 8}


def test_fast_preset_raises_the_fine_code():
    # 420 ppm fast at 100 ppm a code wants four codes more capacitance
    assert lockstep.corrected_fine(fitted_ring(), 420e-6) == 129
    assert lockstep.corrected_fine(fitted_ring(), -420e-6) == 121
    assert lockstep.corrected_fine(fitted_ring(), 30e-6) == 125


def test_correction_beyond_the_fine_span_fails():
    with pytest.raises(MeasureError):
        lockstep.corrected_fine(fitted_ring(fine=250), 1000e-6)
    with pytest.raises(MeasureError):
        lockstep.corrected_fine(fitted_ring(lsb=-100e-6), 420e-6)


def test_relative_period_of_the_corrected_code():
    assert lockstep.relative_period(fitted_ring(), 129) == pytest.approx(400e-6, rel=1e-6)
    assert lockstep.relative_period(fitted_ring(), 121) == pytest.approx(-400e-6, rel=1e-6)


def test_preset_frequency_after_the_start_up():
    fast = lockstep.TARGET_HZ * (1 + 1800e-6)
    steady = lockstep.TARGET_HZ * (1 + 420e-6)
    early = 0.5e-9 + np.arange(30) / fast
    late = early[-1] + np.arange(1, 80) / steady
    ring = np.concatenate((early, late))
    found = lockstep.preset_frequency(np.array([1.8e-9, 11.8e-9, 21.8e-9]), ring)
    assert found == pytest.approx(steady, rel=1e-9)
    with pytest.raises(MeasureError):
        lockstep.preset_frequency(np.array([]), ring)


# held runs

def test_held_timing_makes_the_second_divided_edge_the_first_comparison():
    lag = 0.563e-9
    for direction in (1, -1):
        delay, release = lockstep.held_timing(11.8e-9, direction, lag)
        arrival = delay + lag + lockstep.PERIOD
        assert 11.8e-9 - arrival == pytest.approx(direction * lockstep.HELD_ERROR, abs=1e-15)
        assert 0 < release < delay


def test_held_timing_refuses_another_edge():
    with pytest.raises(MeasureError):
        lockstep.held_timing(21.8e-9, 1, 0.563e-9)
    with pytest.raises(MeasureError):
        lockstep.held_timing(10.6e-9, 1, 0.563e-9)


# ring against the model

class LinearRing:
    """A model ring whose frequency falls 100 ppm a proportional code step."""
    def frequency(self, band, fine, units=0):
        return 3.1e9 * (1 - 1e-4 * units) * (1 - 1e-3 * (fine - 128)) * (1 - 0.04 * band)


def test_proportional_states_follow_the_decision():
    t = np.arange(4) * 1e-9
    decision = np.array([0.0, 1.2, 0.0, 1.2])
    high, low = np.full(4, 1.2), np.zeros(4)
    states = lockstep.proportional_states(t, decision, [high, low, low, low], 1.2)
    assert states.tolist() == [1, 0, 1, 0]
    states = lockstep.proportional_states(t, decision, [low, high, high, low], 1.2)
    assert states.tolist() == [6, 0, 6, 0]
    states = lockstep.proportional_states(t, decision, [low, low, low, high], 1.2)
    assert states.tolist() == [8, 0, 8, 0]
    with pytest.raises(MeasureError):
        lockstep.proportional_states(t, decision[:3], [low, low, low, low], 1.2)
    with pytest.raises(MeasureError):
        lockstep.proportional_states(t, decision, [low, low], 1.2)


def test_model_frequency_weights_the_states_by_time():
    t = np.linspace(0, 10e-9, 1001)
    states = np.where(t < 2.5e-9, 3, 0)
    found = lockstep.model_frequency(LinearRing(), 0, 128, t, states, 0.0, 10e-9)
    assert found == pytest.approx(3.1e9 * (1 - 0.25 * 3e-4), rel=1e-7)
    assert lockstep.model_frequency(LinearRing(), 0, 129, t, np.zeros(1001), 0.0, 10e-9) == \
        pytest.approx(3.1e9 * (1 - 1e-3), rel=1e-9)
    with pytest.raises(MeasureError):
        lockstep.model_frequency(LinearRing(), 0, 128, t, states, 11e-9, 12e-9)


def test_ring_offset_sign_and_size():
    assert lockstep.ring_offset_ppm(3.1e9 * (1 + 800e-6), 3.1e9) == pytest.approx(800, rel=1e-6)
    assert lockstep.ring_offset_ppm(3.1e9, 3.1e9 * (1 + 800e-6)) == pytest.approx(-799.36, rel=1e-4)
    with pytest.raises(MeasureError):
        lockstep.ring_offset_ppm(3.1e9, 0.0)
    with pytest.raises(MeasureError):
        lockstep.ring_offset_ppm(float("nan"), 3.1e9)


def test_phase_ring_offset_of_a_known_run():
    t = np.linspace(0, 26e-9, 2601)
    data = {"time": t, "v(decision)": np.full_like(t, 1.2), "v(prop_seg0)": np.zeros_like(t),
            "v(prop_seg1)": np.full_like(t, 1.2), "v(prop_seg2)": np.zeros_like(t),
            "v(prop_seg3)": np.zeros_like(t)}
    model_hz = LinearRing().frequency(8, 140)
    edges = 11e-9 + np.arange(30) / (model_hz * (1 - 500e-6))
    found = lockstep.phase_ring_offset(LinearRing(), {"band": 8, "fine": 140}, (data, edges), 1.2)
    assert found == pytest.approx(-500, abs=0.01)
    data["v(decision)"] = np.zeros_like(t)
    found = lockstep.phase_ring_offset(LinearRing(), {"band": 8, "fine": 140}, (data, edges), 1.2)
    assert found == pytest.approx(-300, abs=0.1)


# a held run from its waves

LAG = 0.43e-9
HELD_SAVED_STEP = 2e-12


def wave_through(t, edges):
    """A sine that rises through zero at each edge, and already swings before the first."""
    edges = np.concatenate(([2 * edges[0] - edges[1]], edges))
    return np.sin(2 * np.pi * np.interp(t, edges, np.arange(len(edges))))


def write_held_run(path, direction, counts, stop, ring_hz=3.1e9, segments=(0, 1, 0, 0), vddl=1.2):
    ring = 0.3e-9 + np.arange(sum(counts) + 14) / ring_hz
    divided = divided_from(ring, counts, first=11)
    first = divided[1]
    reference = first - direction * lockstep.HELD_ERROR + lockstep.PERIOD * np.arange(-1, len(counts) + 1)
    t = np.arange(0, stop, HELD_SAVED_STEP)
    columns = {"v(xpll.refp)": wave_through(t, reference) / 2, "v(xpll.refn)": -wave_through(t, reference) / 2,
               "v(xpll.divp)": wave_through(t, divided) / 2, "v(xpll.divn)": -wave_through(t, divided) / 2,
               "v(xpll.ckp)": wave_through(t, ring) / 2, "v(xpll.ckn)": -wave_through(t, ring) / 2,
               "v(decision)": np.full_like(t, vddl if direction > 0 else 0.0)}
    columns.update({f"v(prop_seg{bit})": np.full_like(t, vddl * level) for bit, level in enumerate(segments)})
    table = np.column_stack([t] + [columns[name] for name in lockstep.SAVED])
    np.savetxt(path, table, header=" ".join(["time"] + lockstep.SAVED), comments="")
    return first


@pytest.fixture
def held(tmp_path, monkeypatch):
    """Runs held_run on written waves, returning its result and the deck's body."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def run(direction, counts, cycles_written=lockstep.CYCLES):
        decks = []
        stop = 4e-9 + (cycles_written + 1.05) * lockstep.PERIOD
        first = write_held_run(tmp_path / "written.txt", direction, counts, stop)

        def simulate(name, body):
            decks.append(body)
            (tmp_path / "written.txt").replace(tmp_path / "waves.txt")
        monkeypatch.setattr(lockstep.spice, "run", simulate)
        found = lockstep.held_run("held", direction, {}, "", first, LAG, {"vddl": 1.2})
        return found, decks[0], first
    return run


def test_held_run_of_known_waves(held):
    for direction in (1, -1):
        found, body, first = held(direction, [31] * (lockstep.CYCLES + 2))
        assert f"tran 1p {first + (lockstep.CYCLES + 0.05) * lockstep.PERIOD:.6e}" in body
        assert found["count_errors"] == 0
        assert found["preset_hz"] == pytest.approx(3.1e9, rel=1e-6)
        assert len(found["frequencies"]) == lockstep.CYCLES
        assert found["frequencies"] == pytest.approx(np.full(lockstep.CYCLES, 3.1e9), rel=1e-6)
        assert found["decisions"].tolist() == [direction] * lockstep.CYCLES
        assert found["phase"] == pytest.approx(np.full(lockstep.CYCLES, direction * lockstep.HELD_ERROR), abs=0.1e-12)
        assert found["segments"] == 2


def test_held_run_counts_a_short_period(held):
    counts = [31] * (lockstep.CYCLES + 2)
    counts[2] = 30
    found, _, _ = held(1, counts)
    assert found["count_errors"] == 1


def test_held_run_needs_every_comparison(held):
    with pytest.raises(MeasureError):
        held(1, [31] * (lockstep.CYCLES + 2), cycles_written=lockstep.CYCLES - 1)
