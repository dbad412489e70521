import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from alec import linearity, steps  # noqa: E402

SCHEDULE = ROOT / "build" / "benches" / "linearity_codes.txt"


def main():
    schedule = steps.read_schedule(SCHEDULE)
    end_s = steps.record_end(SCHEDULE)
    times, currents = steps.read_current(Path(os.environ["SIGNOFF_DIR"]) / "linearity.dat")
    stepped, held = linearity.readings(schedule, times, currents, end_s, linearity.STEP_WINDOW_S,
                                       linearity.HOLD_WINDOW_S)
    result = linearity.figures(stepped)
    hold = linearity.worst(linearity.hold_errors(stepped, held))
    result.update(hold_error_lsb=abs(hold), hold_error_signed_lsb=hold, fs_ma=linearity.full_scale_ma(held))
    for name in ("dnl_lsb", "inl_lsb", "dnl_signed_lsb", "inl_signed_lsb", "lsb_ua", "hold_error_lsb",
                 "hold_error_signed_lsb", "fs_ma"):
        print(f"{name} = {result[name]:.6g}")


if __name__ == "__main__":
    main()
