import dataclasses
import json
import os
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from alec import kit, model, model_inputs  # noqa: E402

DECKS = ROOT / "benches" / "model"
NOMINAL_FULL_SCALE_A = 2.55e-3
NOISE_FREQUENCY_HZ = 1e6
DRAWS = 2000
SEED = 1


class Run:
    """One corner or sample: the header and cells that signoff gives, and a folder for each deck."""

    def __init__(self, environment):
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.header = Path(environment["SIGNOFF_HEADER"])
        self.netlist_path = Path(environment["SIGNOFF_NETLIST"])
        self.netlist = self.netlist_path.read_text()
        self.supply = float(environment["SIGNOFF_VDD"])
        self.temperature = float(environment["SIGNOFF_TEMP"])

    def simulate(self, name, inputs=None):
        """Run benches/model/NAME.sp with its include files; returns the folder and the log."""
        deck = (DECKS / f"{name}.sp").read_text()
        for token, value in (("$SIGNOFF_HEADER", self.header), ("$SIGNOFF_NETLIST", self.netlist_path),
                             ("$ROOT", ROOT)):
            deck = deck.replace(token, str(value))
        if "$SIGNOFF" in deck or "$ROOT" in deck:
            raise ValueError(f"{name}.sp: a path token is left")
        # a result left from an earlier run must never be read as this run's
        folder = self.folder / name
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        for file_name, text in (inputs or {}).items():
            (folder / file_name).write_text(text)
        return folder, kit.run(deck, folder)


def parameters_line(**values):
    return "".join(f".param {name}={value:.9g}\n" for name, value in values.items())


def passives(run):
    folder, _ = run.simulate("passives")
    dump = (folder / "resistors.txt").read_text()
    laser = model_inputs.read_table(folder / "laser.dat", 2)
    return {"laser_current": laser[:, 0], "laser_drop": laser[:, 1],
            "gate_resistance": model_inputs.resistance(dump, "vgate"),
            "cascode_resistance": model_inputs.resistance(dump, "vcascode")}


def bias(run, segment_voltage):
    folder, log = run.simulate("bias", {"inputs.inc": parameters_line(segment_voltage=segment_voltage)})
    found = model_inputs.read_figures(log, ["gate_voltage", "cascode_voltage"])
    frequency, gate_filter = model_inputs.read_spectrum(folder / "gate_filter.dat")
    spectra = {"frequency": frequency, "gate_filter": gate_filter}
    for name in ("cascode_filter", "gate_input_noise", "cascode_input_noise"):
        spectra[name] = model_inputs.read_spectrum(folder / f"{name}.dat", frequency)[1]
    return found, spectra


def array(run, gate_voltage, cascode_voltage, laser_span):
    inputs = {"inputs.inc": parameters_line(gate_voltage=gate_voltage, cascode_voltage=cascode_voltage)}
    folder, log = run.simulate("array", inputs)
    found = model_inputs.read_figures(log, ["full_scale_a", "out_voltage", "segment_voltage"])
    frequency, array_noise = model_inputs.read_spectrum(folder / "array_noise.dat")
    spectra = {"frequency": frequency, "array_noise": array_noise}
    for name, file_name in (("gate_transconductance", "gate_gm"), ("cascode_transconductance", "cascode_gm")):
        spectra[name] = model_inputs.read_spectrum(folder / f"{file_name}.dat", frequency)[1]

    # fit over the span that the laser node covers from code 1 to full scale
    sweep = model_inputs.read_table(folder / "out_sweep.dat", 4)
    out, current = sweep[:, 1], sweep[:, 3]
    inside = out <= out[0] + laser_span
    if np.count_nonzero(inside) < 3:
        raise ValueError("fewer than three sweep points inside the laser node's span")
    found["output_conductance"] = model_inputs.slope(out[inside], current[inside])
    return found, spectra


def units(run, gate_voltage, cascode_voltage, segment_voltage):
    inputs = {"inputs.inc": parameters_line(gate_voltage=gate_voltage, cascode_voltage=cascode_voltage,
                                            segment_voltage=segment_voltage),
              "units.inc": model_inputs.units_include(run.netlist, model.UNITS)}
    folder, _ = run.simulate("units", inputs)
    return model_inputs.read_branch_currents((folder / "unit_currents.txt").read_text(), "vunit", model.UNITS)


def circuit(run, frequency):
    folder, log = run.simulate("circuit")
    found = model_inputs.read_figures(log, ["full_scale_a"])
    found["noise"] = model_inputs.read_spectrum(folder / "circuit_noise.dat", frequency)[1]
    return found


def main():
    run = Run(os.environ)

    load = passives(run)

    def drop(current):
        return float(np.interp(current, load["laser_current"], load["laser_drop"]))

    laser_span = drop(NOMINAL_FULL_SCALE_A) - drop(NOMINAL_FULL_SCALE_A / model.UNITS)

    lines, filters = bias(run, run.supply - drop(NOMINAL_FULL_SCALE_A))
    operating, array_spectra = array(run, lines["gate_voltage"], lines["cascode_voltage"], laser_span)
    unit_currents = units(run, lines["gate_voltage"], lines["cascode_voltage"], operating["segment_voltage"])
    transistor = circuit(run, filters["frequency"])

    statics = model.Statics(unit_current=float(np.mean(unit_currents)),
                            unit_sigma=model_inputs.relative_sigma(unit_currents),
                            output_conductance=operating["output_conductance"], supply=run.supply,
                            laser_current=load["laser_current"], laser_drop=load["laser_drop"])
    if not np.allclose(filters["frequency"], array_spectra.pop("frequency"), rtol=1e-6):
        raise ValueError("the bias and array decks ran at different frequencies")
    noise = model.Noise(**filters, **array_spectra, gate_resistance=load["gate_resistance"],
                        cascode_resistance=load["cascode_resistance"], temperature=run.temperature)

    largest = model.largest_inl(statics, DRAWS, SEED)
    bow = model.largest_inl(dataclasses.replace(statics, unit_sigma=0.0), 1, SEED)[0]

    def at_noise_frequency(values):
        return model.at_frequency(noise.frequency, values, NOISE_FREQUENCY_HZ)

    def density(power):
        return np.sqrt(at_noise_frequency(power))

    model_density = model.output_noise_density(noise, NOISE_FREQUENCY_HZ)
    transistor_density = density(transistor["noise"] ** 2)
    spectrum_error = np.abs(np.sqrt(model.output_noise_power(noise)) - transistor["noise"]) / transistor["noise"]
    figures = {
        "noise_error_pct": 100 * abs(model_density - transistor_density) / transistor_density,
        "inl_yield_pct": model.inl_yield(largest),
        "inl_worst_lsb": float(np.max(largest)),
        "inl_median_lsb": float(np.median(largest)),
        "bow_lsb": bow,
        "unit_current_ua": statics.unit_current * 1e6,
        "unit_sigma_pct": statics.unit_sigma * 100,
        "output_conductance_us": statics.output_conductance * 1e6,
        "model_fs_ma": statics.unit_current * model.UNITS * 1e3,
        "array_fs_ma": operating["full_scale_a"] * 1e3,
        "transistor_fs_ma": transistor["full_scale_a"] * 1e3,
        "gate_filter_db": 20 * np.log10(at_noise_frequency(noise.gate_filter)),
        "cascode_filter_db": 20 * np.log10(at_noise_frequency(noise.cascode_filter)),
        "gate_gm_ms": at_noise_frequency(noise.gate_transconductance) * 1e3,
        "cascode_gm_ms": at_noise_frequency(noise.cascode_transconductance) * 1e3,
        "gate_resistance_mohm": noise.gate_resistance * 1e-6,
        "cascode_resistance_kohm": noise.cascode_resistance * 1e-3,
        "array_noise_pa": density(noise.array_noise ** 2) * 1e12,
        "gate_line_noise_pa": density(model.gate_line_power(noise)) * 1e12,
        "cascode_line_noise_pa": density(model.cascode_line_power(noise)) * 1e12,
        "model_noise_pa": model_density * 1e12,
        "transistor_noise_pa": transistor_density * 1e12,
        "spectrum_error_pct": 100 * float(np.max(spectrum_error)),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    record = {"unit_currents": unit_currents.tolist(), "figures": figures,
              "statics": {name: np.asarray(value).tolist() for name, value in dataclasses.asdict(statics).items()}}
    (run.folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError, RuntimeError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        sys.exit(1)
