import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from alec import noise  # noqa: E402

FILTER_RESISTOR = ["xdut.xbias.xrf"]
REFERENCE = ["xdut.xcore", "xdut.xstart"]


def main():
    devices, total = noise.read_contributions(Path(os.environ["SIGNOFF_DIR"]) / "noise_devices.txt")
    for name, prefixes in (("rf", FILTER_RESISTOR), ("reference", REFERENCE)):
        density, share = noise.share(devices, total, prefixes)
        print(f"{name}_pa = {density * 1e12:.4g}")
        print(f"{name}_share_pct = {share:.4g}")


if __name__ == "__main__":
    main()
