import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from alec import noise  # noqa: E402

REPLICA = ["xmrs1", "xmrc1", "xmrs2", "xmrc2", "xmrs3", "xmrc3", "xmrs4", "xmrc4"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    devices, total = noise.read_contributions(folder / "noise_devices.txt")
    filter_resistor = noise.filter_resistor((ROOT / "spice" / "alec_bias.sp").read_text(),
                                            (folder / "cells.spice").read_text(), "xbias")
    for name, prefixes in (("rf", filter_resistor), ("replica", REPLICA)):
        density, share = noise.share(devices, total, prefixes)
        print(f"{name}_pa = {density * 1e12:.4g}")
        print(f"{name}_share_pct = {share:.4g}")


if __name__ == "__main__":
    main()
