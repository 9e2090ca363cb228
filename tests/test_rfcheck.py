import json
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import rfcheck  # noqa: E402

VDD = 1.8
PERIOD = 10e-9
TICKS = 8


def waveform(edges, stop, steps=400):
    """Q outputs that each ramp 0.2 ns long at given (time, bit, level) edges."""
    times = [stop * index / steps for index in range(steps + 1)]
    extra = set()
    for time, _, _ in edges:
        extra.update((time, time + 0.2e-9))
    times = sorted(set(times) | extra)
    data = {"time": times, "v(rdy)": [VDD] * len(times)}
    for bit in range(rfcheck.BITS):
        levels = []
        for now in times:
            level = 0.0
            for time, edge_bit, high in sorted(edges):
                if edge_bit != bit:
                    continue
                if now >= time + 0.2e-9:
                    level = VDD if high else 0.0
                elif now > time:
                    start = 0.0 if high else VDD
                    end = VDD if high else 0.0
                    level = start + (end - start) * (now - time) / 0.2e-9
            levels.append(level)
        data[f"v(q{bit})"] = levels
    return data


def plan(reads, timed=True):
    return {
        "reads": [{"edge": edge, "period": PERIOD, "ticks": TICKS, "mode": "fast",
                   "address": address, "expect": expect, "timed": timed}
                  for edge, address, expect in reads],
        "requests": [edge for edge, _, _ in reads],
        "first_ready": [],
    }


def test_known_access_time():
    # bit 3 rises 7 ns after the edge, half-way through its 0.2 ns ramp
    data = waveform([(107e-9, 3, True)], 300e-9)
    result = rfcheck.score(data, plan([(100e-9, 0, 1 << 3)]), VDD)
    assert result["bit_errors"] == 0
    assert result["bits_read"] == 16
    assert result["access_ns"] == pytest.approx(7.1, abs=1e-3)


def test_slowest_bit_in_both_orders():
    early_first = waveform([(104e-9, 0, True), (109e-9, 1, True)], 300e-9)
    late_first = waveform([(109e-9, 0, True), (104e-9, 1, True)], 300e-9)
    schedule = plan([(100e-9, 0, 0b11)])
    assert rfcheck.score(early_first, schedule, VDD)["access_ns"] == pytest.approx(9.1, abs=1e-3)
    assert rfcheck.score(late_first, schedule, VDD)["access_ns"] == pytest.approx(9.1, abs=1e-3)


def test_falling_edge_is_timed_on_its_own_direction():
    data = waveform([(50e-9, 2, True), (106e-9, 2, False)], 300e-9)
    result = rfcheck.score(data, plan([(100e-9, 0, 0)]), VDD)
    assert result["access_ns"] == pytest.approx(6.1, abs=1e-3)


def test_glitch_is_timed_on_its_return():
    # bit 6 holds a one from the read before, dips at 6 ns and is back by 8.1 ns
    data = waveform([(50e-9, 6, True), (106e-9, 6, False), (108e-9, 6, True)], 300e-9)
    result = rfcheck.score(data, plan([(100e-9, 0, 1 << 6)]), VDD)
    assert result["bit_errors"] == 0
    assert result["access_ns"] == pytest.approx(8.1, abs=1e-3)


def test_steady_bits_give_no_access_time():
    data = waveform([(50e-9, 1, True)], 300e-9)
    result = rfcheck.score(data, plan([(100e-9, 0, 1 << 1)]), VDD)
    assert result["bit_errors"] == 0
    assert result["access_ns"] is None


def test_wrong_bit_is_counted():
    data = waveform([(105e-9, 4, True)], 300e-9)
    result = rfcheck.score(data, plan([(100e-9, 0, 1 << 5)]), VDD)
    assert result["bit_errors"] == 2
    assert any("bit 4 read 1" in miss for miss in result["misses"])
    assert any("bit 5 read 0" in miss for miss in result["misses"])


def test_output_late_past_sample_is_an_error():
    data = waveform([(185e-9, 0, True)], 300e-9)
    result = rfcheck.score(data, plan([(100e-9, 0, 1)]), VDD)
    assert result["bit_errors"] == 1


def test_request_while_not_ready_is_reported():
    data = waveform([], 300e-9)
    data["v(rdy)"] = [0.0] * len(data["time"])
    result = rfcheck.score(data, plan([(100e-9, 0, 0)]), VDD)
    assert any("RDY was low" in miss for miss in result["misses"])
    assert result["protocol_errors"] == 1


def test_clock_stop_needs_asleep():
    data = waveform([], 300e-9)
    data["v(asleep)"] = [VDD if now >= 150e-9 else 0.0 for now in data["time"]]
    schedule = plan([(100e-9, 0, 0)])
    schedule["clock_stops"] = [200e-9]
    assert rfcheck.score(data, schedule, VDD)["misses"] == []
    schedule["clock_stops"] = [120e-9]
    result = rfcheck.score(data, schedule, VDD)
    assert any("ASLEEP was low" in miss for miss in result["misses"])
    assert result["protocol_errors"] == 1


def test_clock_stop_without_asleep_vector_fails():
    data = waveform([], 300e-9)
    schedule = plan([(100e-9, 0, 0)])
    schedule["clock_stops"] = [200e-9]
    with pytest.raises(rfcheck.CheckError):
        rfcheck.score(data, schedule, VDD)


def test_missing_vector_fails():
    data = waveform([], 300e-9)
    del data["v(q7)"]
    with pytest.raises(rfcheck.CheckError):
        rfcheck.score(data, plan([(100e-9, 0, 0)]), VDD)


def test_sample_beyond_run_fails():
    data = waveform([], 150e-9)
    with pytest.raises(rfcheck.CheckError):
        rfcheck.score(data, plan([(100e-9, 0, 0)]), VDD)


def write_data(path, data):
    names = list(data)
    lines = [" ".join(names)]
    for index in range(len(data["time"])):
        lines.append(" ".join(f"{data[name][index]:.9e}" for name in names))
    path.write_text("\n".join(lines) + "\n")


def run_main(tmp_path, data_name, schedule):
    schedule_path = tmp_path / "schedule.json"
    schedule_path.write_text(json.dumps(schedule))
    return subprocess.run(
        [sys.executable, str(ROOT / "tools" / "rfcheck.py"), "func_fast", str(data_name),
         str(schedule_path), str(VDD)], capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    data_path = tmp_path / "run.data"
    write_data(data_path, waveform([(106e-9, 0, True)], 300e-9))
    done = run_main(tmp_path, data_path, plan([(100e-9, 0, 1)]))
    assert done.returncode == 0, done.stderr
    assert "bit_errors = 0" in done.stdout
    assert "bits_read = 16" in done.stdout
    assert "access_ns = 6.1000" in done.stdout


def test_command_fails_without_data(tmp_path):
    done = run_main(tmp_path, tmp_path / "absent.data", plan([(100e-9, 0, 1)]))
    assert done.returncode != 0
    assert "bit_errors" not in done.stdout


@pytest.mark.parametrize("case", ["garbled.data", "no_header.data"])
def test_command_fails_on_bad_data(tmp_path, case):
    done = run_main(tmp_path, ROOT / "tests" / "cases" / case, plan([(0.5e-9, 0, 0)]))
    assert done.returncode != 0
    assert "bit_errors" not in done.stdout


def test_command_fails_when_nothing_timed_changes(tmp_path):
    data_path = tmp_path / "run.data"
    write_data(data_path, waveform([], 300e-9))
    done = run_main(tmp_path, data_path, plan([(100e-9, 0, 0)]))
    assert done.returncode != 0
