import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from alec import model, model_inputs

CASES = Path(__file__).parent / "cases" / "model"
UNIT = 10e-6


def statics(**changes):
    values = dict(unit_current=UNIT, unit_sigma=0.0, output_conductance=0.0, supply=3.3,
                  laser_current=np.array([0.0, 4e-3]), laser_drop=np.array([1.0, 1.8]))
    return model.from_values(model.Statics, {**values, **changes})


def noise(**changes):
    frequency = np.array([1e3, 1e5, 1e7])
    zero = np.zeros(3)
    values = dict(frequency=frequency, array_noise=zero, gate_input_noise=zero, cascode_input_noise=zero,
                  gate_filter=np.ones(3), cascode_filter=np.ones(3), gate_transconductance=np.full(3, 15e-3),
                  cascode_transconductance=np.full(3, 0.2e-3), gate_resistance=1e-12, cascode_resistance=1e-12,
                  temperature=27.0)
    return model.from_values(model.Noise, {**values, **changes})


# static transfer

def test_codes_switch_their_segments():
    units = np.arange(1.0, model.UNITS + 1)
    transfer = model.ideal_transfer(units)
    assert transfer[0] == 0
    assert transfer[1] == 1
    assert transfer[2] == 2 + 3
    assert transfer[15] == sum(range(1, 16))
    assert transfer[16] == sum(range(16, 32))
    assert transfer[17] == sum(range(16, 32)) + 1
    assert transfer[255] == units.sum()


def test_zero_sigma_gives_zero_inl_and_full_yield():
    largest = model.largest_inl(statics(), 50, 1)
    assert np.all(largest < 1e-9)
    assert model.inl_yield(largest) == 100


def test_unit_sigma_is_drawn_as_given():
    units = model.draw_units(statics(unit_sigma=0.02), 400, 3)
    assert units.shape == (400, model.UNITS)
    assert np.std(units) / np.mean(units) == pytest.approx(0.02, rel=0.02)


def test_inl_grows_with_sigma_and_is_seeded():
    small = model.largest_inl(statics(unit_sigma=0.01), 200, 5)
    large = model.largest_inl(statics(unit_sigma=0.02), 200, 5)
    # the same normal draws, so each draw's INL nearly doubles
    assert np.allclose(large, 2 * small, rtol=0.05)
    assert np.array_equal(small, model.largest_inl(statics(unit_sigma=0.01), 200, 5))


def test_known_bow_from_conductance_and_load_line():
    # laser as a 200 ohm resistor: I(c) = c u (1 + 255 e) / (1 + c e) with e = g R / 255
    resistance, conductance = 200.0, 2e-5
    load = statics(output_conductance=conductance, laser_current=np.array([0.0, 4e-3]),
                   laser_drop=np.array([0.0, 4e-3 * resistance]))
    inl = model.endpoint_inl(model.loaded_transfer(load, model.ideal_transfer(np.full(model.UNITS, UNIT))))
    codes = np.arange(model.CODES)
    rate = conductance * resistance / model.UNITS
    expected = codes * (1 + model.UNITS * rate) / (1 + codes * rate) - codes
    assert np.allclose(inl, expected, atol=1e-9)
    assert inl[128] == pytest.approx(0.2545, abs=1e-4)
    assert model.largest_inl(load, 1, 1)[0] == pytest.approx(expected.max(), rel=1e-9)


def test_current_beyond_the_laser_table_fails():
    with pytest.raises(ValueError, match="laser table"):
        model.largest_inl(statics(laser_current=np.array([0.0, 1e-3])), 1, 1)


def test_yield_counts_draws_within_one_lsb():
    assert model.inl_yield(np.array([0.5, 1.0, 1.5, 2.0])) == 50


# output noise

def test_thermal_noise_of_one_kilohm():
    assert math.sqrt(model.thermal_noise(1e3, 27.0)) == pytest.approx(4.0716e-9, rel=1e-4)


def test_known_filter_attenuation_at_one_megahertz():
    # first-order filter above its 800 Hz corner, read between the simulated points
    corner = 800.0
    inputs = noise(gate_input_noise=np.full(3, 40e-9), gate_filter=corner / np.array([1e3, 1e5, 1e7]))
    expected = 40e-9 * (corner / 1e6) * 15e-3
    assert model.output_noise_density(inputs, 1e6) == pytest.approx(expected, rel=1e-9)


def test_filter_resistor_noise_is_shaped_by_its_filter():
    inputs = noise(cascode_resistance=140e3, cascode_filter=np.full(3, 0.067))
    expected = math.sqrt(model.thermal_noise(140e3, 27.0)) * 0.067 * 0.2e-3
    assert model.output_noise_density(inputs, 1e6) == pytest.approx(expected, rel=1e-6)


def test_noise_powers_add_as_powers():
    inputs = noise(array_noise=np.full(3, 3e-12), gate_input_noise=np.full(3, 4e-12 / 15e-3))
    assert model.output_noise_density(inputs, 1e6) == pytest.approx(5e-12, rel=1e-6)


def test_frequency_outside_the_simulation_fails():
    with pytest.raises(ValueError, match="outside"):
        model.output_noise_density(noise(), 20e6)


# parameters

def test_missing_parameter_fails():
    values = dataclasses.asdict(statics())
    del values["unit_sigma"]
    with pytest.raises(ValueError, match="unit_sigma"):
        model.from_values(model.Statics, values)


@pytest.mark.parametrize("changes", [
    {"unit_sigma": math.nan},
    {"unit_current": -1e-5},
    {"laser_drop": np.array([1.0, 1.5, 1.8])},
    {"laser_current": np.array([4e-3, 0.0])},
    {"supply": "3.3 V"},
])
def test_garbled_static_parameter_fails(changes):
    with pytest.raises(ValueError):
        statics(**changes)


@pytest.mark.parametrize("changes", [
    {"gate_filter": np.array([1.0, math.inf, 1.0])},
    {"array_noise": np.zeros(2)},
    {"frequency": np.array([1e3, 1e7, 1e5])},
    {"gate_resistance": 0.0},
])
def test_garbled_noise_parameter_fails(changes):
    with pytest.raises(ValueError):
        noise(**changes)


# simulation results

def test_figures_of_a_deck_log():
    found = model_inputs.read_figures((CASES / "bias.log").read_text(), ["gate_voltage", "cascode_voltage"])
    assert found == {"gate_voltage": 0.924624, "cascode_voltage": 1.36597}


def test_garbled_or_missing_figure_fails():
    with pytest.raises(ValueError, match="not a number"):
        model_inputs.read_figures((CASES / "bias_garbled.log").read_text(), ["cascode_voltage"])
    with pytest.raises(ValueError, match="full_scale_a"):
        model_inputs.read_figures((CASES / "bias.log").read_text(), ["full_scale_a"])


def test_unit_currents_and_resistance_of_an_operating_point():
    dump = (CASES / "operating_point.txt").read_text()
    currents = model_inputs.read_branch_currents(dump, "vunit", 3)
    assert currents.tolist() == [1.001e-05, 9.99e-06, 1.0e-05]
    assert model_inputs.relative_sigma(currents) == pytest.approx(0.001, rel=1e-6)
    assert model_inputs.resistance(dump, "vgate") == pytest.approx(2e6)
    assert model_inputs.resistance(dump, "vcascode") == pytest.approx(138.5e3, rel=1e-3)
    with pytest.raises(ValueError, match="no current"):
        model_inputs.resistance(dump, "vcn")


def test_garbled_or_short_unit_currents_fail():
    with pytest.raises(ValueError, match="not a number"):
        model_inputs.read_branch_currents((CASES / "operating_point_garbled.txt").read_text(), "vunit", 3)
    with pytest.raises(ValueError, match="not 255"):
        model_inputs.read_branch_currents((CASES / "operating_point.txt").read_text(), "vunit", 255)


def test_spectrum_and_its_grid():
    frequency, values = model_inputs.read_spectrum(CASES / "spectrum.dat")
    assert frequency.tolist() == [1e3, 1e4, 1e5, 1e6]
    assert values[-1] == pytest.approx(7.81192389e-04)
    with pytest.raises(ValueError, match="frequencies differ"):
        model_inputs.read_spectrum(CASES / "spectrum.dat", frequency[:3])


def test_garbled_spectrum_fails():
    with pytest.raises(ValueError, match="columns"):
        model_inputs.read_spectrum(CASES / "spectrum_garbled.dat")


def test_output_conductance_of_a_sweep():
    sweep = model_inputs.read_table(CASES / "out_sweep.dat", 4)
    assert model_inputs.slope(sweep[:, 1], sweep[:, 3]) == pytest.approx(1e-6, rel=1e-6)


def test_unit_devices_of_the_extracted_and_schematic_array():
    sink, cascode = model_inputs.unit_devices((CASES / "cells.spice").read_text())
    assert sink == ("sg13_hv_nmos", "ad=1.5p pd=8.41u as=1.36p ps=8.68u w=4u l=2u pre_layout=0")
    assert cascode[1].endswith("w=8u l=1.5u pre_layout=0")
    sink, cascode = model_inputs.unit_devices((CASES / "schematic.spice").read_text())
    assert sink == ("sg13_hv_nmos", "w=4u l=2u ng=1") and cascode == ("sg13_hv_nmos", "w=8u l=1.5u ng=1")


def test_units_written_for_their_deck():
    cells = (CASES / "cells.spice").read_text()
    lines = model_inputs.units_include(cells, 3).splitlines()
    assert len(lines) == 9
    assert lines[0].startswith("xsink1 source1 vgn 0 0 sg13_hv_nmos ad=1.5p")
    assert lines[1].startswith("xcascode1 drain1 vcn source1 0 sg13_hv_nmos ad=2.72p")
    assert lines[8] == "vunit3 seg drain3 0"


def test_array_without_cascode_fails():
    cells = (CASES / "cells_no_cascode.spice").read_text()
    with pytest.raises(ValueError, match="vcn"):
        model_inputs.unit_devices(cells)
