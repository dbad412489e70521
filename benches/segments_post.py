import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from alec import linearity  # noqa: E402


def main():
    thermometer, binary = linearity.read_segments(Path(os.environ["SIGNOFF_DIR"]) / "segments.dat")
    result = linearity.figures(linearity.segment_transfer(thermometer, binary))
    for name in ("dnl_lsb", "inl_lsb", "inl_signed_lsb", "lsb_ua"):
        print(f"{name} = {result[name]:.6g}")


if __name__ == "__main__":
    main()
