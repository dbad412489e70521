"""Where the kit's ngspice models are, and how to run a plain deck on them."""

import os
import subprocess
from pathlib import Path

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"

TYPICAL = {"MOSlv": "mos_tt", "MOShv": "mos_tt", "RES": "res_typ", "CAP": "cap_typ", "HBT": "hbt_typ"}


def model_lines():
    """The kit's typical model sections, which the gm/ID tables are swept at."""
    if not MODELS.is_dir():
        raise FileNotFoundError(f"no kit models at {MODELS}")
    return [f".lib {MODELS}/corner{name}.lib {section}" for name, section in TYPICAL.items()]


def spiceinit(folder):
    osdi = sorted(MODELS.parent.joinpath("osdi").glob("*.osdi"))
    if not osdi:
        raise FileNotFoundError(f"no compiled device models beside {MODELS}")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder):
    """Run a deck in folder and return its output; any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder.resolve())})
    output = done.stdout + done.stderr
    (folder / "deck.log").write_text(output)
    bad = [line for line in output.splitlines() if line.lower().lstrip().startswith("error")]
    if done.returncode or bad:
        raise RuntimeError(f"ngspice failed in {folder}: {(bad or [output[-400:]])[0]}")
    return output
