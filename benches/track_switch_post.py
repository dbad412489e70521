import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from alec import track  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    levels = track.read_levels(folder / "track_levels.txt")
    trace = track.read_trace(folder / "track_switch.dat")
    for name, value in track.figures(levels, trace).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
