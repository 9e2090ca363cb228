import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_array_model_marks_reads_and_writes_that_cannot_succeed(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp are needed"
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-I", str(ROOT / "model" / "params"),
                    "-s", "model_array_tb", str(ROOT / "model" / "params" / "default.svh"),
                    str(ROOT / "model" / "rf_array_model.sv"), str(ROOT / "tests" / "cases" / "model_array_tb.sv")],
                   check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    reads = [line.split()[1:] for line in output.splitlines() if line.startswith("read ")]
    assert reads == [
        ["3", "xxxx"],  # before the bias is awake
        ["3", "a5a5"],  # fast
        ["3", "a5a5"],  # low power
        ["4", "xxxx"],  # write pulse half the shortest
        ["4", "00ff"],  # written again in full
        ["4", "xxxx"],  # sense window shorter than the sense delay
        ["4", "xxxx"],  # bitline never released
        ["3", "xxxx"],  # bias off
    ]
    defaults = dict(re.findall(r"`define RF_(\w+) (\S+)", (ROOT / "model" / "params" / "default.svh").read_text()))
    expected = 7 * float(defaults["READ_FAST_PJ"]) + float(defaults["READ_LP_PJ"]) + 3 * float(defaults["WRITE_PJ"])
    energy = [line.split()[1:] for line in output.splitlines() if line.startswith("energy ")]
    assert len(energy) == 1 and energy[0][:3] == ["7", "1", "3"]
    assert float(energy[0][3]) == pytest.approx(expected, abs=1e-3)
