"""gm/ID tables of the kit devices, swept by ngspice at typical and 27 C.

Each table is one device at one length and one drain-source voltage, swept in gate voltage,
with the drain current per micrometre of width, gm/ID and gds/ID beside it.
"""

import argparse
import csv
from pathlib import Path

import numpy as np

from alec import kit

WIDTH_UM = 10.0
STEP_V = 0.0025
DELTA_VDS = 0.05

DEVICES = {
    "sg13_hv_nmos": {"lengths": [0.45, 0.5, 1.0, 2.0, 4.0, 8.0], "vds": 0.6, "sign": 1, "vgs": (0.0, 2.0)},
    "sg13_hv_pmos": {"lengths": [0.45, 0.5, 1.0, 2.0, 4.0, 8.0], "vds": 0.6, "sign": -1, "vgs": (0.0, 2.0)},
    "sg13_lv_nmos": {"lengths": [0.13, 0.5], "vds": 0.6, "sign": 1, "vgs": (0.0, 1.2)},
    "sg13_lv_pmos": {"lengths": [0.13, 0.5], "vds": 0.6, "sign": -1, "vgs": (0.0, 1.2)},
}


def table_path(folder, device, length):
    return Path(folder) / f"{device}_l{length:g}.csv"


def sweep(device, length, folder):
    spec = DEVICES[device]
    sign, vds = spec["sign"], spec["vds"]
    start, stop = spec["vgs"]
    deck = "\n".join([
        f"gm/ID sweep of {device}",
        *kit.model_lines(),
        ".temp 27",
        f"vg g 0 0",
        f"vd1 d1 0 {sign * vds}",
        f"vd2 d2 0 {sign * (vds + DELTA_VDS)}",
        f"xm1 d1 g 0 0 {device} w={WIDTH_UM}u l={length}u",
        f"xm2 d2 g 0 0 {device} w={WIDTH_UM}u l={length}u",
        ".control",
        f"dc vg {sign * start} {sign * stop} {sign * STEP_V}",
        "wrdata sweep.dat i(vd1) i(vd2)",
        ".endc",
        ".end",
    ]) + "\n"
    work = Path(folder) / "runs" / f"{device}_l{length:g}"
    kit.run(deck, work)
    data = np.loadtxt(work / "sweep.dat")
    vgs = np.abs(data[:, 0])
    current = np.abs(data[:, 1])
    current_far = np.abs(data[:, 3])
    gm = np.gradient(current, vgs)
    valid = current > 1e-12
    rows = zip(vgs[valid], current[valid] / WIDTH_UM, gm[valid] / current[valid],
               (current_far[valid] - current[valid]) / DELTA_VDS / current[valid])
    with open(table_path(folder, device, length), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vgs_v", "id_a_per_um", "gm_id_per_v", "gds_id_per_v"])
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])


def load(folder, device, length):
    path = table_path(folder, device, length)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run python3 -m alec.gmid")
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size < 10:
        raise ValueError(f"{path} holds too few points")
    return data


def at_gm_id(table, gm_id):
    """Table values where gm/ID falls to gm_id, taken on the strong-inversion side of the peak."""
    peak = int(np.argmax(table["gm_id_per_v"]))
    side = table[peak:]
    ratio = side["gm_id_per_v"][::-1]
    if not ratio[0] <= gm_id <= ratio[-1]:
        raise ValueError(f"gm/ID of {gm_id} is outside {ratio[0]:.3g} to {ratio[-1]:.3g}")
    return {name: float(np.interp(gm_id, ratio, side[name][::-1])) for name in side.dtype.names}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args()
    Path(args.out).mkdir(parents=True, exist_ok=True)
    for device, spec in DEVICES.items():
        for length in spec["lengths"]:
            sweep(device, length, args.out)
            print(f"{table_path(args.out, device, length)}")


if __name__ == "__main__":
    main()
