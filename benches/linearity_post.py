import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from alec import linearity, steps  # noqa: E402

SCHEDULE = ROOT / "build" / "benches" / "linearity_codes.txt"
WINDOW_S = 4e-9


def main():
    schedule = steps.read_schedule(SCHEDULE)
    end_s = steps.record_end(SCHEDULE)
    times, currents = steps.read_current(Path(os.environ["SIGNOFF_DIR"]) / "linearity.dat")
    result = linearity.figures(linearity.transfer(schedule, times, currents, end_s, WINDOW_S))
    for name in ("dnl_lsb", "inl_lsb", "dnl_signed_lsb", "inl_signed_lsb", "lsb_ua"):
        print(f"{name} = {result[name]:.6g}")


if __name__ == "__main__":
    main()
