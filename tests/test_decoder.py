import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
RTL = ROOT / "rtl" / "alec_decoder.sv"
RUNNER = ROOT / "benches" / "icarus.sh"
BENCH = ROOT / "benches" / "alec_decoder_tb.sv"
RESET_TEST = ROOT / "benches" / "alec_decoder_reset_tb.sv"
CASES = ROOT / "tests" / "cases"

OUTPUT_REGISTER = re.compile(
    r"always_ff @\(posedge clk or negedge reset_sync\[1\]\) begin\s*"
    r"if \(!reset_sync\[1\]\) drive <= '0;\s*"
    r"else\s+drive <= decoded;\s*end"
)


def run(bench, rtl, figures, folder):
    folder.mkdir(exist_ok=True)
    result = subprocess.run(
        [str(RUNNER), str(bench), str(rtl), *figures],
        cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(folder)},
        capture_output=True, text=True,
    )
    values = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE))
    return result.returncode, {name: int(value) for name, value in values.items()}


def variant(tmp_path, name, pattern, replacement):
    text, count = re.subn(pattern, replacement, RTL.read_text())
    assert count >= 1, f"{name}: the RTL no longer has the expected form"
    path = tmp_path / f"{name}.sv"
    path.write_text(text)
    return path


def test_reset_test_passes_on_the_rtl(tmp_path):
    status, values = run(RESET_TEST, RTL, ["unknown_outputs"], tmp_path / "run")
    assert status == 0
    assert values["unknown_outputs"] == 0


def test_reset_test_counts_an_output_register_without_reset(tmp_path):
    rtl = variant(tmp_path, "no_output_reset", OUTPUT_REGISTER,
                  "always_ff @(posedge clk) drive <= decoded;")
    status, values = run(RESET_TEST, rtl, ["unknown_outputs"], tmp_path / "run")
    assert status == 0
    assert values["unknown_outputs"] == 19


def test_reset_test_counts_a_synchroniser_without_reset(tmp_path):
    rtl = variant(tmp_path, "no_sync_reset",
                  r"always_ff @\(posedge clk or negedge rst_n\) begin\s*"
                  r"if \(!rst_n\) reset_sync <= 2'b00;\s*else\s+",
                  "always_ff @(posedge clk) begin\n        ")
    status, values = run(RESET_TEST, rtl, ["unknown_outputs"], tmp_path / "run")
    assert status == 0
    assert values["unknown_outputs"] == 19


def test_reset_test_refuses_outputs_known_at_power_up(tmp_path):
    rtl = variant(tmp_path, "initial_value", r"output logic \[18:0\] drive",
                  "output logic [18:0] drive = 19'h0")
    status, values = run(RESET_TEST, rtl, ["unknown_outputs"], tmp_path / "run")
    assert status != 0
    assert "unknown_outputs" not in values


def test_bench_passes_on_the_rtl(tmp_path):
    status, values = run(BENCH, RTL, ["failures", "codes_checked"], tmp_path / "run")
    assert status == 0
    assert values == {"failures": 0, "codes_checked": 256}


@pytest.mark.parametrize("name, pattern, replacement", [
    ("strict_compare", r"code\[7:4\] >= 4'\(k\)", "code[7:4] > 4'(k)"),
    ("swapped_binary", r"decoded\[3:0\] = code\[3:0\]", "decoded[3:0] = {code[0], code[1], code[2], code[3]}"),
    ("one_stage_sync", r"reset_sync\[1\]", "reset_sync[0]"),
    ("synchronous_clear", r"always_ff @\(posedge clk or negedge reset_sync\[1\]\)", "always_ff @(posedge clk)"),
])
def test_bench_catches(tmp_path, name, pattern, replacement):
    rtl = variant(tmp_path, name, pattern, replacement)
    status, values = run(BENCH, rtl, ["failures", "codes_checked"], tmp_path / "run")
    assert status == 0
    assert values["failures"] > 0
    assert values["codes_checked"] == 256


def test_runner_fails_on_a_missing_figure(tmp_path):
    status, values = run(RESET_TEST, RTL, ["unknown_outputs", "absent"], tmp_path / "run")
    assert status != 0
    assert values["unknown_outputs"] == 0


def test_runner_fails_on_a_garbled_figure(tmp_path):
    status, _ = run(CASES / "decoder_garbled_tb.sv", RTL, ["failures"], tmp_path / "run")
    assert status != 0


def test_runner_fails_when_the_bench_does_not_compile(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text(RESET_TEST.read_text().replace("endmodule", ""))
    status, _ = run(broken, RTL, ["unknown_outputs"], tmp_path / "run")
    assert status != 0


def test_runner_fails_when_the_simulation_stops(tmp_path):
    status, _ = run(CASES / "decoder_fatal_tb.sv", RTL, ["failures"], tmp_path / "run")
    assert status != 0
