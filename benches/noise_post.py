"""Shares of R_f and of other device groups in the output noise of a .noise run.

usage: noise_post.py BIAS_PATH NAME=PREFIX[,PREFIX...] ...
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from alec import noise  # noqa: E402


def main(bias, groups):
    folder = Path(os.environ["SIGNOFF_DIR"])
    devices, total = noise.read_contributions(folder / "noise_devices.txt")
    filter_resistor = noise.filter_resistor((ROOT / "spice" / "alec_bias.sp").read_text(),
                                            (folder / "cells.spice").read_text(), bias)
    shares = [("rf", filter_resistor)]
    for group in groups:
        name, _, prefixes = group.partition("=")
        if not name or not prefixes:
            raise SystemExit(f"error: {group!r} is not NAME=PREFIX,...")
        shares.append((name, prefixes.split(",")))
    for name, prefixes in shares:
        density, share = noise.share(devices, total, prefixes)
        print(f"{name}_pa = {density * 1e12:.4g}")
        print(f"{name}_share_pct = {share:.4g}")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit(__doc__.strip())
    main(sys.argv[1], sys.argv[2:])
