import json

import pytest

from alec import model_records

STATICS = {"unit_current": 10e-6, "unit_sigma": 0.0, "output_conductance": 0.0, "supply": 3.3,
           "laser_current": [0.0, 4e-3], "laser_drop": [1.0, 1.8]}


def write_run(folder, sigma):
    folder.mkdir(parents=True)
    record = {"statics": {**STATICS, "unit_sigma": sigma}, "figures": {"noise_error_pct": 1.0}}
    (folder / "model.json").write_text(json.dumps(record))


def write_linearity(folder, values):
    for sample, value in enumerate(values, 1):
        run = folder / "spec" / "linearity" / f"typical_sample_{sample}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"dnl_lsb = 0.1\ninl_lsb = {value}\n")


def test_failed_and_missing_runs_are_recorded(tmp_path):
    write_run(tmp_path / "typical" / "spec" / "model" / "typical", 0.0)
    failed = tmp_path / "typical" / "spec" / "model" / "typical_sample_1"
    failed.mkdir(parents=True)
    (failed / "command.log").write_text("error: ngspice failed in units\n")
    table = tmp_path / "records.rst"
    assert model_records.main([str(tmp_path), "--table", str(table), "--draws", "500"]) == 1
    text = table.read_text()
    assert "error: ngspice failed in units" in text and "no run folder" in text
    # the nominal run without mismatch: no INL, every draw within 1 LSB
    assert "   * - typical\n     - 0.000\n     - 0.000\n     - 0.000" in text and "100.00" in text
    assert "Runs that failed or were not run: 8." in text


def test_linearity_samples_and_their_failures(tmp_path):
    write_linearity(tmp_path, [0.3] * 29)
    (tmp_path / "spec" / "linearity" / "typical_sample_30").mkdir()
    (tmp_path / "spec" / "linearity" / "typical_sample_30" / "run.log").write_text("error: timestep too small\n")
    values, failed = model_records.read_linearity(tmp_path / "spec" / "linearity")
    assert len(values) == 29 and values[0] == pytest.approx(0.3)
    assert failed == {30: "error: timestep too small"}


def test_comparison_against_the_linearity_bench(tmp_path):
    for corner in model_records.CORNERS:
        for name in model_records.run_names(corner):
            write_run(tmp_path / corner / "spec" / "model" / name, 0.0 if name == corner else 0.015)
    write_linearity(tmp_path / "linearity", [0.2 + 0.01 * sample for sample in range(30)])
    table = tmp_path / "records.rst"
    assert model_records.main([str(tmp_path), "--linearity", str(tmp_path / "linearity"),
                               "--table", str(table), "--draws", "500"]) == 0
    text = table.read_text()
    assert "unit sigma of\n1.500%" in text
    assert "   * - linearity bench\n     - 30\n     - 0.345" in text
    assert "Runs that failed or were not run: 0." in text
