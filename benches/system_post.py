import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from alec import steps  # noqa: E402


def main():
    schedule = steps.read_schedule(Path(__file__).parent / "system_codes.txt")
    trace = steps.read_trace(Path(os.environ["SIGNOFF_DIR"]) / "system.dat")
    for name, value in steps.figures(schedule, trace).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
