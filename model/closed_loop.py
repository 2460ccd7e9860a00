import json
import os

import cocotb

from model.harness import REF_PERIOD, Loop, Plant, ring_from_dict


def apply(loop, action):
    plant = loop.plant
    t = loop.now()
    if "supply_step_v" in action:
        plant.supply_steps.append((t, action["supply_step_v"]))
    if "supply_sine" in action:
        amplitude, frequency = action["supply_sine"]
        plant.supply_sines.append((t, amplitude, frequency))
    if "drift_per_s" in action:
        plant.drifts.append((t, action["drift_per_s"]))
    if "frequency_scale" in action:
        plant.frequency_scale = action["frequency_scale"]
    if "fixed_frequency" in action:
        plant.fixed_frequency = action["fixed_frequency"]
    if "ring_running" in action:
        plant.running = action["ring_running"]
    if "reference_running" in action:
        loop.reference_running = action["reference_running"]


@cocotb.test()
async def closed_loop(dut):
    case = json.loads(open(os.environ["MODEL_CASE"]).read())
    plant = Plant(ring_from_dict(case["ring"]), seed=case.get("seed", 1), **case.get("plant", {}))
    loop = Loop(dut, plant, ratio=case.get("ratio", 31))
    await loop.start()

    actions = sorted(case.get("actions", []), key=lambda action: action["cycle"])
    for action in actions:
        while loop.cycle < action["cycle"]:
            await loop.periods(1)
        if "write" in action:
            await loop.write(*action["write"])
        apply(loop, action)
    while loop.cycle < case["cycles"] and loop.now() < case["cycles"] * 2 * REF_PERIOD:
        await loop.periods(1)

    fields = case.get("fields")
    records = loop.records
    if fields:
        records = [{key: record[key] for key in fields} for record in records]
    result = {
        "records": records,
        "comparisons": loop.comparisons if case.get("comparisons", True) else [],
        "divided_edges": loop.divided_edges if case.get("edges", False) else [],
    }
    if case.get("timing", False):
        result.update({
            "ring_edges": loop.ring_edges,
            "reference_edges": loop.reference_edges,
            "detector_noise": loop.detector_noise,
            "divider_noise": loop.divider_noise,
        })
    with open(os.environ["MODEL_RESULT"], "w") as handle:
        json.dump(result, handle)
