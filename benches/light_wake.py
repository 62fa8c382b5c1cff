"""Light-sleep wake-up bench: release to the first correct compute, and the bits kept."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import pattern
from benches.retention import WAKE_HOLD_NS, report_wakes, settled_levels, wake
from meas.waves import MeasureError


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    levels = settled_levels(folder, vdd, "light")
    # only the release just after an edge, the longer wake-up of the two
    _, result = wake(levels, WAKE_HOLD_NS, pattern.HOLD_NS, vdd, vdd, folder, "wake_late", mode="light")
    print(f"lost_bits = {result['lost']}")
    report_wakes({"wake_late": result})
    print(f"t_wake_ns = {result['t_wake']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"light_wake: {error}", file=sys.stderr)
        sys.exit(1)
