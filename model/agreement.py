import json
import os

import numpy as np

from model import measure, ring, rtl, runs

RATIO = 31
CYCLES = 90
# the synchroniser lets the logic act two reference edges after the harness releases rst_n
FIRST_COMPARISON_S = runs.RELEASE_S + 2 * runs.REFERENCE_PERIOD
PLACEMENT_ROUNDS = 5


class AgreementError(RuntimeError):
    pass


def quarter_cycles(errors):
    """Reference cycles from the first comparison until the phase error first falls to a quarter of it.

    The crossing is interpolated linearly between the two comparisons about it, so the count is
    fractional.
    """
    errors = np.abs(np.asarray(errors, dtype=float))
    if errors.ndim != 1 or len(errors) < 2 or not np.all(np.isfinite(errors)) or errors[0] <= 0:
        raise AgreementError("no usable phase error series")
    quarter = errors[0] / 4
    inside = np.nonzero(errors[1:] <= quarter)[0]
    if len(inside) == 0:
        raise AgreementError(f"the phase error never falls to a quarter of {errors[0] * 1e12:.1f} ps")
    after = int(inside[0]) + 1
    above, below = errors[after - 1], errors[after]
    return after - 1 + (above - quarter) / (above - below)


def model_build(parameters):
    """pll_ctrl's parameters of the transistor loop's cosim build; CODES_FROM_RESET is pll_cosim's own."""
    found = {name: int(value) for name, value in parameters.items() if name != "CODES_FROM_RESET"}
    for name in ("RESET_RATIO", "RESET_PRESET_BAND", "RESET_PRESET_FINE"):
        if name not in found:
            raise AgreementError(f"the loop's build does not set {name}")
    if found["RESET_RATIO"] + 16 != RATIO:
        raise AgreementError(f"the loop's build divides by {found['RESET_RATIO'] + 16}, not {RATIO}")
    return found


def model_errors(build, parameters, measured, fitted, start_error, folder):
    """The model's phase error at the detector from the same start as the transistor loop.

    The ring is the one fitted to the block benches, at the build's preset codes, and nothing is
    taken from the loop run but its start error. Its first divided edge is placed start_error
    late at the first reference edge that the logic acts on, with no comparison before it, as in
    the transistor run.
    """
    band, fine = parameters["RESET_PRESET_BAND"], parameters["RESET_PRESET_FINE"]
    # a noiseless run with no band change, so the comparison is of the deterministic settling
    settings = {"divider_delay_s": measured["divider_delay_s"],
                "detector_offset_s": measured["detector_offset_s"]}

    # Until the first decision the proportional capacitor is in at the logic's code, which only a
    # run tells, so the first placement leaves it out.
    code = 0
    reference = (np.ceil(FIRST_COMPARISON_S / runs.REFERENCE_PERIOD - 0.5) + 0.5) * runs.REFERENCE_PERIOD
    arrival = reference + measured["detector_offset_s"] + start_error - measured["divider_delay_s"]
    start = RATIO - arrival * fitted.frequency(band, fine, code)
    for attempt in range(PLACEMENT_ROUNDS):
        settings["start_cycles"] = start
        case = {"ratio": RATIO, "cycles": CYCLES, "ring": fitted.to_dict(), "plant": settings,
                "fields": ["cycle", "gear", "prop_seg"]}
        result = rtl.run(build, case, os.path.join(folder, f"agreement{attempt}"))
        comparisons = np.asarray(result["comparisons"], dtype=float)
        if len(comparisons) < 2:
            raise AgreementError("the model run has no comparisons")
        code = runs.most_common(result["records"], "prop_seg")
        # the codes are unknown to the harness for the first few nanoseconds, so the placement is
        # corrected from the run itself
        miss = comparisons[0, 0] - (reference + measured["detector_offset_s"] + start_error)
        if abs(miss) < 0.1e-12:
            return comparisons[:, 1]
        start += miss * fitted.frequency(band, fine, code)
    raise AgreementError(f"the model's first comparison stays {miss * 1e12:.2f} ps off the transistor loop's")


def model_error_pct(transistor_errors, parameters, folder, measured=None):
    """Model against transistors: cycles for the phase error to fall to a quarter of its start.

    parameters are the cosim build's of the transistor loop (rtl/cosim.mk).
    """
    parameters = model_build(parameters)
    transistor = quarter_cycles(transistor_errors)
    if measured is None:
        measured = measure.loop_blocks(folder)
    fitted = ring.fit(measured["ring_points"])
    build = rtl.build(os.path.join(folder, "agreement_build"), parameters)
    model = quarter_cycles(model_errors(build, parameters, measured, fitted, transistor_errors[0], folder))
    return abs(model - transistor) / transistor * 100, model, transistor
