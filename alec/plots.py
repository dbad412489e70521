import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from alec import datasheet, linearity, model_inputs, steps  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SIZE = (5.0, 3.2)
DPI = 110
SCHEDULE = Path("build/benches/linearity_codes.txt")


def read_columns(path, count):
    """Scale and each vector of a wrdata file of count vectors."""
    table = model_inputs.read_table(path, 2 * count)
    return [table[:, 0]] + [table[:, 2 * index + 1] for index in range(count)]


def run_folder(spec, bench, where):
    return Path(spec, bench, where.replace(" ", "_"))


def worst_sample(values_csv, row):
    samples = [(where, value) for where, value in datasheet.read_values(values_csv).get(row, [])
               if "sample" in where]
    if not samples:
        raise ValueError(f"{values_csv}: no mismatch samples of row {row}")
    return max(samples, key=lambda point: abs(point[1]))[0]


def new_axes(xlabel, ylabel):
    figure, axes = plt.subplots(figsize=SIZE)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_full_scale(spec, bench, xlabel):
    figure, axes = new_axes(xlabel, "full scale (mA)")
    for corner in CORNERS:
        sweep, current = read_columns(run_folder(spec, bench, corner) / f"{bench}.dat", 1)
        axes.plot(sweep, current * 1e3, color=COLOURS[corner], label=corner)
    axes.legend(fontsize=8)
    return figure


def plot_settings(folders):
    """Full scale against temperature in each setting, one panel a corner; folders is
    [(signoff run folder, settings of its tempco runs)]."""
    figure, panels = plt.subplots(1, len(CORNERS), figsize=(9.0, 3.2), sharey=True)
    for axes, corner in zip(panels, CORNERS):
        for folder, settings in folders:
            for setting in settings:
                run = datasheet.tempco_folder(folder, setting, corner)
                temperature, current = read_columns(run / "tempco.dat", 1)
                axes.plot(temperature, current * 1e3, label=f"tc1 tc0 = {setting >> 1}{setting & 1}")
        axes.set_title(corner, fontsize=9)
        axes.set_xlabel("temperature (C)")
        axes.grid(True, linewidth=0.4, alpha=0.6)
    panels[0].set_ylabel("full scale (mA)")
    handles, labels = panels[0].get_legend_handles_labels()
    order = sorted(range(len(labels)), key=lambda index: labels[index])
    panels[0].legend([handles[index] for index in order], [labels[index] for index in order], fontsize=7)
    return figure


def plot_noise(spec, out):
    figure, axes = new_axes("frequency (Hz)", "output noise (pA/rtHz)")
    for corner in CORNERS:
        frequency, density = read_columns(run_folder(spec, "noise", corner) / "noise_spectrum.dat", 1)
        axes.loglog(frequency, density * 1e12, color=COLOURS[corner], label=corner)
    axes.axhline(30, color="black", linewidth=0.8, linestyle="--")
    axes.axvline(1e6, color="grey", linewidth=0.6, linestyle=":")
    axes.legend(fontsize=8)
    save(figure, out / "noise_spectrum.png")


def plot_startup(spec, out):
    figure, axes = new_axes("time (us)", "laser current (mA)")
    supply_axes = axes.twinx()
    supply_axes.set_ylabel("vdd (V)")
    for corner in CORNERS:
        time, current, supply = read_columns(run_folder(spec, "startup", corner) / "startup.dat", 2)
        axes.plot(time * 1e6, current * 1e3, color=COLOURS[corner], label=corner)
        supply_axes.plot(time * 1e6, supply, color=COLOURS[corner], linewidth=0.6, linestyle=":")
    axes.set_xlim(0, 100)
    axes.legend(fontsize=8, loc="lower right")
    save(figure, out / "startup.png")


def plot_linearity(spec, values_csv, out):
    where = worst_sample(values_csv, "inl")
    schedule = steps.read_schedule(SCHEDULE)
    end_s = steps.record_end(SCHEDULE)
    times, currents = steps.read_current(run_folder(spec, "linearity", where) / "linearity.dat")
    stepped, _ = linearity.readings(schedule, times, currents, end_s, linearity.STEP_WINDOW_S,
                                       linearity.HOLD_WINDOW_S)
    dnl, inl = linearity.errors(stepped)
    figure, (dnl_axes, inl_axes) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    dnl_axes.plot(range(1, len(dnl) + 1), dnl, linewidth=0.8)
    inl_axes.plot(range(len(inl)), inl, linewidth=0.8)
    dnl_axes.set_ylabel("DNL (LSB)")
    inl_axes.set_ylabel("INL (LSB)")
    inl_axes.set_xlabel("code")
    for axes in (dnl_axes, inl_axes):
        axes.grid(True, linewidth=0.4, alpha=0.6)
    dnl_axes.set_title(where, fontsize=9)
    save(figure, out / "linearity_worst.png")
    return where


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("signoff", help="output folder of a signoff run of alec.toml")
    parser.add_argument("out")
    parser.add_argument("--track", help="output folder of make track, for the middle temperature settings")
    args = parser.parse_args()
    spec = Path(args.signoff, "spec")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    save(plot_full_scale(spec, "tempco", "temperature (C)"), out / "fs_temperature.png")
    save(plot_full_scale(spec, "compliance", "output node (V)"), out / "fs_output_voltage.png")
    if args.track:
        save(plot_settings([(args.signoff, (0, 3)), (args.track, (1, 2))]), out / "fs_settings.png")
    plot_noise(spec, out)
    plot_startup(spec, out)
    where = plot_linearity(spec, spec / "values.csv", out)
    print(f"worst linearity sample: {where}")


if __name__ == "__main__":
    main()
