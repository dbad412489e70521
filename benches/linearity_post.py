import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from alec import linearity  # noqa: E402


def main():
    result = linearity.figures(linearity.read_sweep(Path(os.environ["SIGNOFF_DIR"]) / "linearity.dat"))
    for name in ("dnl_lsb", "inl_lsb", "dnl_signed_lsb", "inl_signed_lsb", "lsb_ua"):
        print(f"{name} = {result[name]:.6g}")


if __name__ == "__main__":
    main()
