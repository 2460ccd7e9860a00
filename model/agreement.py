import json
import os

import numpy as np

from model import measure, ring, rtl, runs

# the transistor loop's build (rtl/cosim.mk, loop_tt): N = 31 from band 8, fine 129, in the last
# acquisition gear without a search, and no bias wait
LOOP_BUILD = {"RESET_CTRL": 53, "RESET_RATIO": 15, "RESET_PRESET_BAND": 8, "RESET_PRESET_FINE": 129, "BIAS_WAIT": 0}
RATIO = 31
CYCLES = 90
# the synchroniser lets the logic act two reference edges after the harness releases rst_n
FIRST_COMPARISON_S = runs.RELEASE_S + 2 * runs.REFERENCE_PERIOD
PLACEMENT_ROUNDS = 5


class AgreementError(RuntimeError):
    pass


def quarter_cycles(errors):
    """Reference cycles from the first comparison until the phase error is within a quarter of it."""
    errors = np.abs(np.asarray(errors, dtype=float))
    if errors.ndim != 1 or len(errors) < 2 or not np.all(np.isfinite(errors)) or errors[0] <= 0:
        raise AgreementError("no usable phase error series")
    inside = np.nonzero(errors[1:] <= errors[0] / 4)[0]
    if len(inside) == 0:
        raise AgreementError(f"the phase error never falls to a quarter of {errors[0] * 1e12:.1f} ps")
    return int(inside[0]) + 1


def model_errors(build, measured, fitted, preset_hz, start_error, folder):
    """The model's phase error at the detector from the same start as the transistor loop.

    The fitted ring is scaled to the transistor ring's frequency at the preset codes. Its first
    divided edge is placed start_error late at the first reference edge that the logic acts on,
    with no comparison before it, as in the transistor run.
    """
    band, fine = LOOP_BUILD["RESET_PRESET_BAND"], LOOP_BUILD["RESET_PRESET_FINE"]
    scaled = fitted.scaled(preset_hz / fitted.frequency(band, fine, 0))
    # a noiseless run with no band change, so the comparison is of the deterministic settling
    settings = {"divider_delay_s": measured["divider_delay_s"],
                "detector_offset_s": measured["detector_offset_s"]}

    # until the first decision the proportional capacitor is in
    frequency = scaled.frequency(band, fine, runs.prop_segments(band))
    reference = (np.ceil(FIRST_COMPARISON_S / runs.REFERENCE_PERIOD - 0.5) + 0.5) * runs.REFERENCE_PERIOD
    arrival = reference + measured["detector_offset_s"] + start_error - measured["divider_delay_s"]
    start = RATIO - arrival * frequency
    for attempt in range(PLACEMENT_ROUNDS):
        settings["start_cycles"] = start
        case = {"ratio": RATIO, "cycles": CYCLES, "ring": scaled.to_dict(), "plant": settings,
                "fields": ["cycle", "gear"]}
        result = rtl.run(build, case, os.path.join(folder, f"agreement{attempt}"))
        comparisons = np.asarray(result["comparisons"], dtype=float)
        if len(comparisons) < 2:
            raise AgreementError("the model run has no comparisons")
        # the codes are unknown to the harness for the first few nanoseconds, so the placement is
        # corrected from the run itself
        miss = comparisons[0, 0] - (reference + measured["detector_offset_s"] + start_error)
        if abs(miss) < 0.1e-12:
            return comparisons[:, 1]
        start += miss * frequency
    raise AgreementError(f"the model's first comparison stays {miss * 1e12:.2f} ps off the transistor loop's")


def model_error_pct(transistor_errors, preset_hz, folder, measured=None):
    """Model against transistors: cycles for the phase error to fall to a quarter of its start."""
    if measured is None:
        measured = measure.loop_blocks(folder)
    fitted = ring.fit(measured["ring_points"])
    build = rtl.build(os.path.join(folder, "agreement_build"), LOOP_BUILD)
    transistor = quarter_cycles(transistor_errors)
    model = quarter_cycles(model_errors(build, measured, fitted, preset_hz, transistor_errors[0], folder))
    return abs(model - transistor) / transistor * 100, model, transistor
