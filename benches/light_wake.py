"""Wake-up from light sleep: release just after a rising edge, READY on the next edge and a
compute on the edge after, with every bit checked. Runs as a command bench on the retention
bench's helpers; only the late release is run, the longest wake-up of the two."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import pattern
from benches.retention import report_wakes, settled_levels, wake
from meas.waves import MeasureError

FIRST_EDGE_NS = 15.0


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    levels = settled_levels(folder, vdd, "light")
    result = wake(levels, FIRST_EDGE_NS, FIRST_EDGE_NS + pattern.HOLD_NS, vdd, vdd, folder, "wake_late",
                  mode="light")
    print(f"lost_bits = {result['lost']}")
    report_wakes({"wake_late": result})
    print(f"t_wake_ns = {result['t_wake']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"light_wake: {error}", file=sys.stderr)
        sys.exit(1)
