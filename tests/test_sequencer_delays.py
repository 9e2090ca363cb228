import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import sequencer_delays  # noqa: E402
from sequencer_delays import DelayError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "line_delays.log"


def edited(tmp_path, old, new):
    path = tmp_path / "edited.log"
    text = CASE.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


def test_line_log_known_answer():
    liberty, delays = sequencer_delays.read_line_log(CASE)
    assert liberty == "sky130_fd_sc_hd__tt_025C_1v80"
    assert len(delays) == 34
    assert delays["sae_f"] == 1.3
    assert delays["wd15"] == 1.0


def test_model_takes_the_slowest_array_line_of_each_kind():
    # bias_en is the slowest flop output, but it drives no array line
    assert sequencer_delays.model_delays(CASE) == (1.1, 1.3)


@pytest.mark.parametrize("old, new", [
    ("delay_wd7_ns = 1.0000\n", ""),
    ("delay_wd7_ns = 1.0000", "delay_wd7_ns = 1.0O00"),
    ("delay_wd7_ns = 1.0000", "delay_wd7_ns = 1.0000\ndelay_wd7_ns = 1.0000"),
    ("delay_wd7_ns = 1.0000", "delay_wd7_ns = -1.0000"),
    ("liberty = sky130_fd_sc_hd__tt_025C_1v80\n", ""),
    ("delay_wd7_ns", "delay_wd16_ns"),
])
def test_line_log_missing_or_garbled_fails(tmp_path, old, new):
    with pytest.raises(DelayError):
        sequencer_delays.read_line_log(edited(tmp_path, old, new))


def test_bridge_offset_of_the_sequencer():
    text = (ROOT / "spice" / "rf_sequencer.spice").read_text()
    assert sequencer_delays.bridge_offset(text) == pytest.approx(51e-12)


def test_bridge_offset_refuses_an_uneven_bridge():
    text = (ROOT / "spice" / "rf_sequencer.spice").read_text().replace("t_fall=100p", "t_fall=200p")
    with pytest.raises(DelayError):
        sequencer_delays.bridge_offset(text)


def test_instance_of_the_sequencer_lists_the_ports_in_order():
    sequencer_delays.check_instance((ROOT / "spice" / "rf_sequencer.spice").read_text())


def test_instance_with_two_ports_swapped_fails():
    text = (ROOT / "spice" / "rf_sequencer.spice").read_text()
    swapped = text.replace("raq0_q raq1_q", "raq1_q raq0_q", 1)
    assert swapped != text
    with pytest.raises(DelayError):
        sequencer_delays.check_instance(swapped)


def test_netlist_carries_the_delay_less_the_bridge():
    _, delays = sequencer_delays.read_line_log(CASE)
    text = sequencer_delays.delay_netlist("title", "case.log", delays, 51e-12)
    assert ".model delay_sae_f d_buffer rise_delay=1.2490n fall_delay=1.2490n" in text
    assert ".model delay_rwle d_buffer rise_delay=1.0490n fall_delay=1.0490n" in text
    assert text.count("\na") == 34
    assert text.rstrip().endswith(".ends rf_sequencer_delay")


def test_netlist_refuses_a_delay_shorter_than_the_bridge():
    _, delays = sequencer_delays.read_line_log(CASE)
    delays["wd3"] = 0.04
    with pytest.raises(DelayError):
        sequencer_delays.delay_netlist("title", "case.log", delays, 51e-12)


def test_kind_error_is_the_farthest_line_in_either_order():
    _, routed = sequencer_delays.read_line_log(CASE)
    slow_first = {"sae_f": 1.3 * 1.5, "pre_n": 1.2 * 0.9, "rwle": 1.1, "bias_en": 1.5 * 0.8}
    fast_first = {"pre_n": 1.2 * 0.5, "sae_f": 1.3 * 1.2, "rwle": 1.1 * 1.05, "bias_en": 1.5}
    first = sequencer_delays.kind_errors(slow_first, routed)
    second = sequencer_delays.kind_errors(fast_first, routed)
    assert first["delay_xor_error_pct"] == pytest.approx(50)
    assert first["delay_flop_error_pct"] == pytest.approx(-20)
    assert second["delay_xor_error_pct"] == pytest.approx(-50)
    assert second["delay_flop_error_pct"] == pytest.approx(5)


def test_kind_error_needs_a_line_of_each_kind():
    _, routed = sequencer_delays.read_line_log(CASE)
    with pytest.raises(DelayError):
        sequencer_delays.kind_errors({"sae_f": 1.3}, routed)


def test_measured_delays_from_the_run_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("rwle_delay_ns = 1.1000000000e+00\nseq_delay_ns = 9.0e+00\n"
                   "sae_f_delay_ns = 1.3e+00\n")
    assert sequencer_delays.read_measured(log) == {"rwle": 1.1, "sae_f": 1.3}


def test_corner_table_covers_the_limits():
    table = sequencer_delays.read_corner_table()
    sequencer_delays.check_corners(table)
    assert table["tt"] == "sky130_fd_sc_hd__tt_025C_1v80"


def test_corner_table_missing_a_corner_fails(tmp_path):
    table = tmp_path / "corners.txt"
    table.write_text("tt sky130_fd_sc_hd__tt_025C_1v80\n")
    with pytest.raises(DelayError):
        sequencer_delays.check_corners(sequencer_delays.read_corner_table(table))


def test_corner_table_with_a_bad_line_fails(tmp_path):
    table = tmp_path / "corners.txt"
    table.write_text("tt nokit_tt_025C_1v80\n")
    with pytest.raises(DelayError):
        sequencer_delays.read_corner_table(table)


def test_compare_without_a_routed_log_fails(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("rwle_delay_ns = 1.1\nsae_f_delay_ns = 1.3\n")
    monkeypatch.setattr(sequencer_delays, "LOGS", tmp_path / "none")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert sequencer_delays.main(["compare"]) == 1


def corner_logs(directory, scale):
    text = CASE.read_text()
    directory.mkdir()
    for corner, liberty in sequencer_delays.read_corner_table().items():
        lines = [f"liberty = {liberty}"]
        for line in text.splitlines()[1:]:
            name, value = line.split(" = ")
            lines.append(f"{name} = {float(value) * scale.get(corner, 1.0):.4f}")
        (directory / f"{corner}.log").write_text("\n".join(lines) + "\n")


def test_netlists_at_each_corner_and_the_slowest_schematic(tmp_path):
    corner_logs(tmp_path / "lines", {"ss_cold": 2.0, "ff_hot": 0.5})
    sequencer_delays.write_netlists(tmp_path / "lines", tmp_path / "out")
    fast = (tmp_path / "out" / "ff_hot" / "rf_sequencer_delay.spice").read_text()
    schematic = (tmp_path / "out" / "rf_sequencer_delay.spice").read_text()
    assert ".model delay_sae_f d_buffer rise_delay=0.5990n" in fast
    assert ".model delay_sae_f d_buffer rise_delay=2.5490n" in schematic


def test_netlists_refuse_a_log_timed_at_another_liberty(tmp_path):
    corner_logs(tmp_path / "lines", {})
    log = tmp_path / "lines" / "ff_hot.log"
    log.write_text(log.read_text().replace("ff_100C_1v95", "ff_n40C_1v95"))
    with pytest.raises(DelayError):
        sequencer_delays.write_netlists(tmp_path / "lines", tmp_path / "out")
