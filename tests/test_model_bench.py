import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

VDD = 1.8


def ramp(start, stop, low, high, steps=100, length=10e-9):
    """A linear ramp from low at start to high at stop, flat on either side."""
    time = [length * index / steps for index in range(steps + 1)]
    values = []
    for now in time:
        if now <= start:
            values.append(low)
        elif now >= stop:
            values.append(high)
        else:
            values.append(low + (high - low) * (now - start) / (stop - start))
    return time, values


# crossings

def test_crossing_of_a_rising_ramp():
    time, values = ramp(2e-9, 4e-9, 0.0, VDD)
    assert model_bench.crossing(time, values, VDD / 2, True, 0.0) == pytest.approx(3e-9, rel=1e-6)
    assert model_bench.crossing(time, values, VDD / 4, True, 0.0) == pytest.approx(2.5e-9, rel=1e-6)


def test_crossing_refuses_the_wrong_edge():
    time, values = ramp(2e-9, 4e-9, 0.0, VDD)
    with pytest.raises(BenchError):
        model_bench.crossing(time, values, VDD / 2, False, 0.0)


def test_crossing_of_a_falling_ramp_after_start():
    time, up = ramp(1e-9, 2e-9, 0.0, VDD)
    _, down = ramp(6e-9, 8e-9, VDD, 0.0)
    values = [a if now < 5e-9 else b for now, a, b in zip(time, up, down)]
    assert model_bench.crossing(time, values, VDD / 2, False, 0.0) == pytest.approx(7e-9, rel=1e-6)
    assert model_bench.crossing(time, values, VDD / 2, True, 0.0) == pytest.approx(1.5e-9, rel=1e-6)
    with pytest.raises(BenchError):
        model_bench.crossing(time, values, VDD / 2, True, 3e-9)


def test_crossing_outside_the_window_is_missing():
    time, values = ramp(2e-9, 4e-9, 0.0, VDD)
    with pytest.raises(BenchError):
        model_bench.crossing(time, values, VDD / 2, True, 0.0, end=2.9e-9)


def test_crossing_needs_a_waveform():
    with pytest.raises(BenchError):
        model_bench.crossing([0.0], [0.0], 0.5, True, 0.0)
    with pytest.raises(BenchError):
        model_bench.crossing([0.0, 1.0], [0.0], 0.5, True, 0.0)


def test_last_crossing_takes_the_return_of_a_dip():
    time = [0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9]
    values = [VDD, VDD, 0.0, 0.0, VDD, VDD]
    assert model_bench.last_crossing(time, values, VDD / 2, 0.0, 5e-9) == pytest.approx(3.5e-9)
    with pytest.raises(BenchError):
        model_bench.last_crossing(time, [VDD] * 6, VDD / 2, 0.0, 5e-9)


# integrals, slopes and capacitance

def test_integral_and_average_of_a_ramp():
    time, values = ramp(0.0, 10e-9, 0.0, 1.0)
    assert model_bench.integral(time, values, 0.0, 10e-9) == pytest.approx(5e-9, rel=1e-6)
    assert model_bench.average(time, values, 5e-9, 10e-9) == pytest.approx(0.75, rel=1e-6)


def test_integral_window_must_lie_in_the_run():
    time, values = ramp(0.0, 10e-9, 0.0, 1.0)
    with pytest.raises(BenchError):
        model_bench.integral(time, values, 5e-9, 11e-9)
    with pytest.raises(BenchError):
        model_bench.integral(time, values, 5e-9, 5e-9)


def test_slope_to_capacitance():
    # 10 uA pulling a node down at 1 V/ns is 10 fF
    assert model_bench.capacitance_from_slope(10e-6, -1e9) == pytest.approx(10e-15, rel=1e-9)
    assert model_bench.capacitance_from_slope(20e-6, -1e9) == pytest.approx(20e-15, rel=1e-9)
    with pytest.raises(BenchError):
        model_bench.capacitance_from_slope(10e-6, 1e9)
    with pytest.raises(BenchError):
        model_bench.capacitance_from_slope(-10e-6, -1e9)


def test_charge_to_capacitance():
    assert model_bench.charge_capacitance(-18e-15, VDD) == pytest.approx(10e-15)
    assert model_bench.charge_capacitance(3e-15, -0.3) == pytest.approx(10e-15)
    with pytest.raises(BenchError):
        model_bench.charge_capacitance(1e-15, 0.0)
    with pytest.raises(BenchError):
        model_bench.charge_capacitance(0.0, 1.0)


def test_settle_time_of_a_ringing_level():
    time = [index * 1e-9 for index in range(11)]
    values = [0.0, 0.3, 0.7, 0.62, 0.58, 0.604, 0.6, 0.6, 0.6, 0.6, 0.6]
    assert model_bench.settle_time(time, values, 1e-9, 0.01) == pytest.approx(3e-9)
    assert model_bench.settle_time(time, values, 1e-9, 0.05) == pytest.approx(1e-9)
    with pytest.raises(BenchError):
        model_bench.settle_time(time, [0.0] * 11, 0.0, 0.01)
    with pytest.raises(BenchError):
        model_bench.settle_time(time, values[:-1] + [0.7], 0.0, 0.001)


# error and printed figures

def test_error_sign_follows_the_model():
    assert model_bench.error_pct(11.0, 10.0) == pytest.approx(10.0)
    assert model_bench.error_pct(9.0, 10.0) == pytest.approx(-10.0)
    assert model_bench.error_pct(20.0, 10.0) == pytest.approx(100.0)


def test_error_needs_a_reference():
    for reference in (0.0, -1.0, None):
        with pytest.raises(BenchError):
            model_bench.error_pct(10.0, reference)


def test_parse_figures():
    text = "unknown_bits = 0\nread_energy_fast_pj = 9.5\n\n  leakage_idle_ua=2.1e0  \n"
    assert model_bench.parse_figures(text) == {"unknown_bits": 0.0, "read_energy_fast_pj": 9.5,
                                               "leakage_idle_ua": 2.1}


@pytest.mark.parametrize("text", ["read energy = 3", "a = b", "a = 1 2", "a = nan", "= 3", "a == 3"])
def test_parse_figures_refuses_garbled_lines(text):
    with pytest.raises(BenchError):
        model_bench.parse_figures(text)


# leakage

def test_leakage_totals():
    stdout = "\n".join(["idle_col = -1e-9", "idle_dec = -2e-9", "idle_bias = -2e-6",
                        "standby_col = -0.5e-9", "standby_dec = -0.25e-9", "standby_bias = -1e-11",
                        "bitline_leak = -3e-9"])
    totals = model_bench.measure_leakage(stdout)
    assert totals["idle"] == pytest.approx((16 * 1e-9 + 2 * 2e-9 + 2e-6) * 1e6)
    assert totals["standby"] == pytest.approx((16 * 0.5e-9 + 2 * 0.25e-9 + 1e-11) * 1e6)
    assert totals["bitline"] == pytest.approx(3e-9)


def test_leakage_missing_line_fails():
    stdout = "idle_col = -1e-9\nidle_dec = -2e-9\nidle_bias = -2e-6\nstandby_col = -0.5e-9\n"
    with pytest.raises(BenchError):
        model_bench.measure_leakage(stdout)


# sense fit

def fit_inputs(rise_fast, rise_lp, fall_fast, fall_lp, fast=16.0, lp=4.0):
    pins = {"RBL": 28e-15, "read_current": 100e-6}
    read = {"decoder_ns": 0.35, "write_decoder_ns": 0.4, "write_flip_ns": 0.16, "rbl_slope": -3.5e9,
            "tail_fast_ua": fast, "tail_lp_ua": lp,
            "sense_fast_1_ns": rise_fast, "sense_lp_1_ns": rise_lp,
            "sense_fast_0_ns": fall_fast, "sense_lp_0_ns": fall_lp}
    for mode in ("fast", "lp"):
        for value in (0, 1):
            read[f"read_column_{mode}_{value}_pj"] = 0.5
            read[f"read_shared_{mode}_{value}_pj"] = 1.0
    read["write_column_pj"] = 0.1
    read["write_shared_pj"] = 1.0
    leakage = {"idle": 2.0, "standby": 0.01, "bitline": 1e-9}
    return pins, read, leakage


def test_sense_fit_gives_back_its_equation():
    # 20 fF over 0.9 V: 1.125 ns at 16 uA and 4.5 ns at 4 uA, plus 1.5 ns of output stage
    pins, read, leakage = fit_inputs(2.625, 6.0, 0.5, 0.5)
    params = model_bench.fit(VDD, 1e-6, pins, read, leakage, 800.0, (1.1, 1.3))
    assert params["SENSE_RISE_FF"] == pytest.approx(20.0)
    assert params["SENSE_RISE_OUT_NS"] == pytest.approx(1.5)
    assert params["SENSE_FALL_FF"] == pytest.approx(0.0)
    assert params["SENSE_FALL_OUT_NS"] == pytest.approx(0.5)
    assert params["RBL_READ_FF"] == pytest.approx(100e-6 / 3.5e9 * 1e15)
    assert params["READ_FAST_PJ"] == pytest.approx(16 * 0.5 + 1.0)
    assert params["WRITE_PJ"] == pytest.approx(16 * 0.1 + 1.0)
    assert params["LEAK15_UA"] == pytest.approx(1e-9 * 15 / 16 * 1e6)


def test_sense_fit_refuses_tails_out_of_order():
    pins, read, leakage = fit_inputs(2.6, 6.0, 0.5, 0.5, fast=4.0, lp=16.0)
    with pytest.raises(BenchError):
        model_bench.fit(VDD, 1e-6, pins, read, leakage, 800.0, (1.1, 1.3))


def test_params_text_names_its_generator():
    text = model_bench.params_text({"VDD": 1.8, "READ_UA": 108.8}, "tt")
    assert text.splitlines()[0].startswith("// generated by model/model_bench.py")
    assert "`define RF_VDD 1.8\n" in text
    assert "`define RF_READ_UA 108.8\n" in text


# schedule and access

def schedule_of(reads):
    return {"bench": "case", "reads": reads, "writes": [], "requests": [], "first_ready": [],
            "clock_stops": [], "windows": {}}


def q_data(flips, stop):
    """Q of 16 bits from (time, bit, level) steps, starting low, as two points at each step."""
    times = sorted({0.0, stop} | {time for time, _, _ in flips})
    data = {"time": []}
    for bit in range(16):
        data[f"v(q{bit})"] = []
    levels = [0.0] * 16
    for now in times:
        for _ in range(2):
            data["time"].append(now)
            for bit in range(16):
                data[f"v(q{bit})"].append(levels[bit])
            for time, bit, level in flips:
                if time == now:
                    levels[bit] = level
    data["v(rdy)"] = [VDD] * len(data["time"])
    return data


def two_mode_case(fast_late_bit, lp_late_bit):
    reads = [{"edge": 10e-9, "period": 6.25e-9, "ticks": 8, "mode": "fast", "address": 1, "expect": 0xFFFF,
              "timed": True},
             {"edge": 100e-9, "period": 62.5e-9, "ticks": 16, "mode": "lp", "address": 0, "expect": 0x0000,
              "timed": True}]
    flips = []
    for bit in range(16):
        flips.append((10e-9 + (12e-9 if bit == fast_late_bit else 9e-9), bit, VDD))
        flips.append((100e-9 + (75e-9 if bit == lp_late_bit else 70e-9), bit, 0.0))
    return q_data(flips, 1.2e-6), schedule_of(reads)


@pytest.mark.parametrize("fast_late_bit,lp_late_bit", [(0, 15), (15, 0)])
def test_access_by_mode_times_each_mode_apart(fast_late_bit, lp_late_bit):
    data, schedule = two_mode_case(fast_late_bit, lp_late_bit)
    errors, misses, access = model_bench.access_by_mode(data, schedule, VDD)
    assert errors == 0 and misses == []
    assert access["fast"] == pytest.approx(12.0)
    assert access["lp"] == pytest.approx(75.0)


def test_access_by_mode_counts_a_wrong_bit():
    data, schedule = two_mode_case(3, 4)
    schedule["reads"][1]["expect"] = 0x0001
    errors, misses, _ = model_bench.access_by_mode(data, schedule, VDD)
    assert errors == 1
    assert "bit 0" in misses[0]


def test_split_by_mode_needs_a_timed_read():
    _, schedule = two_mode_case(0, 0)
    schedule["reads"][0]["timed"] = False
    subset = model_bench.split_by_mode(schedule, "lp")
    assert [read["timed"] for read in subset["reads"]] == [False, True]
    with pytest.raises(BenchError):
        model_bench.split_by_mode(schedule, "fast")


# pin events of the transistor deck

def test_pin_events_at_the_middle_of_each_edge():
    events, stop = model_bench.pin_events(CASES / "model_pins.sp")
    assert stop == pytest.approx(1e-6)
    re_events = [(time, value) for time, pin, value in events if pin == "RE"]
    assert re_events == [(0.0, 0), (pytest.approx(20.1e-9), 1), (pytest.approx(30.1e-9), 0)]
    assert (0.0, "RA0", 1) in events
    clock = [(time, value) for time, pin, value in events if pin == "CLK"]
    assert clock == [(0.0, 0), (5e-9, 1), (10e-9, 0)]
    assert [time for time, _, _ in events] == sorted(time for time, _, _ in events)


@pytest.mark.parametrize("case", ["model_pins_bad_level", "model_pins_missing", "model_pins_bad_clock"])
def test_pin_events_refuse_a_garbled_deck(case):
    with pytest.raises(BenchError):
        model_bench.pin_events(CASES / f"{case}.sp")


def test_stimulus_orders_delays_and_bits():
    text = model_bench.stimulus_text([(0.0, "RST_N", 0), (5e-9, "CLK", 1), (5e-9, "D12", 1)], 20e-9)
    lines = text.splitlines()
    assert lines[0].startswith("// generated by model/model_bench.py")
    assert lines[1:] == ["rst_n = 1'b0;", "#(5.000000);", "clk = 1'b1;", "d[12] = 1'b1;", "#(15.000000);"]


# netlist search

def test_device_name_finds_the_cascode(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rf_column VCN VSS\n"
                       "X3 xsa_low_cascode VCN xsa_tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                       "X7 xsa_tail VCN xsa_fast_cascode VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15\n"
                       ".ends\n")
    assert model_bench.device_name(netlist, "VCN", ("xsa_fast_cascode", "xsa_tail")) == "x7"
    assert model_bench.device_name(netlist, "VCN", ("xsa_low_cascode", "xsa_tail")) == "x3"
    with pytest.raises(BenchError):
        model_bench.device_name(netlist, "VBN", ("xsa_low_cascode", "xsa_tail"))


# sequencer delays

def test_sequencer_delays_from_the_corner_timing(tmp_path):
    (tmp_path / "tt.log").write_text((ROOT / "tests" / "cases" / "line_delays.log").read_text())
    assert model_bench.sequencer_delays("tt", tmp_path) == (1.1, 1.3)


def test_sequencer_delays_missing_corner_fails(tmp_path):
    (tmp_path / "tt.log").write_text((ROOT / "tests" / "cases" / "line_delays.log").read_text())
    with pytest.raises((BenchError, OSError)):
        model_bench.sequencer_delays("ss_cold", tmp_path)


def test_sequencer_delays_garbled_timing_fails(tmp_path):
    text = (ROOT / "tests" / "cases" / "line_delays.log").read_text()
    (tmp_path / "tt.log").write_text(text.replace("delay_rwle_ns = 1.1000\n", ""))
    with pytest.raises(BenchError):
        model_bench.sequencer_delays("tt", tmp_path)
