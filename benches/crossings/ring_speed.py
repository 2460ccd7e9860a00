import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
from benches import dco, settle  # noqa: E402
from sentry import spice, waves  # noqa: E402

BENCHES = {"dco": dco, "settle": settle}

# The oscillator and settle benches take the ring's speed against typical from the process
# name alone, which sets their time step, measuring windows and first search bands. At a
# crossing the temperature or the passives move the ring against its process (ff at 125 C
# runs about 1.16 of typical, not 1.28), so the speed is given here for each crossing. The
# values come from the settle bench's preset bands at these corners.
SPEED = {"ss_cold": 0.85, "ff_hot": 1.16, "ss_bcs": 1.13, "ff_wcs": 0.90}


def prepare(name, corner, process):
    """The bench's module with the crossing's ring speed in place of its process's."""
    if name not in BENCHES:
        raise spice.SimulationError(f"no bench {name!r}; one of {', '.join(BENCHES)}")
    if corner not in SPEED:
        raise spice.SimulationError(f"no ring speed for corner {corner!r}")
    module = BENCHES[name]
    if process not in module.SPEED:
        raise spice.SimulationError(f"the {name} bench has no speed for process {process!r}")
    module.SPEED[process] = SPEED[corner]
    return module


def main():
    if len(sys.argv) != 2:
        raise spice.SimulationError("usage: ring_speed.py dco|settle")
    corner = spice.corner()
    module = prepare(sys.argv[1], corner["name"], corner["process"])
    return module.main()


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, waves.MeasureError) as error:
        print(f"{sys.argv[1] if len(sys.argv) > 1 else 'ring_speed'} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
