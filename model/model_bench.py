#!/usr/bin/env python3
"""Fit the behavioural model of kiedualport at one corner and compare it with the transistors.

MODEL_BENCH_SKIP_TRANSISTORS=1 leaves the transistor read out, for the model's records.
"""

import bisect
import copy
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import rfcheck  # noqa: E402
import sequencer_delays as sequencer_delays_module  # noqa: E402

BITS = 16
ROWS = 16
FAST_HALF = 3.125e-9
LP_HALF = 31.25e-9
EDGE = 150e-12
SOURCE_OHMS = 300
SELECTED_ONE = 5
SELECTED_ZERO = 10
WRITTEN_ROW = 3


SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa", "set xtrtol=7"]
OPTIONS = ".option klu bypass=1"

SHARED_LINES = ["PRE_N", "WDE", "SAE_F", "SAE_L", "SAL", "VBN", "VCN", "VREF"]
MODEL_SOURCES = ["rtl/rf_sequencer.sv", "rtl/sky130_fd_sc_hd__dlclkp_1.sim.sv", "model/rf_array_model.sv",
                 "model/kiedualport_model.sv", "model/model_tb.sv"]


class BenchError(Exception):
    pass


# measurement

def crossing(time, values, level, rising, start, end=None):
    """First time after start (and before end) at which values cross level in the given direction."""
    if len(time) != len(values) or len(time) < 2:
        raise BenchError("crossing: waveform has fewer than two points or unequal lengths")
    begin = max(bisect.bisect_left(time, start), 1)
    for index in range(begin, len(time)):
        if end is not None and time[index - 1] > end:
            break
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            span = after - before
            moment = time[index - 1] + (level - before) * (time[index] - time[index - 1]) / span
            if moment < start or (end is not None and moment > end):
                continue
            return moment
    edge = "rising" if rising else "falling"
    raise BenchError(f"no {edge} crossing of {level:.4g} after {start:.4e} s")


def last_crossing(time, values, level, start, end):
    """Last crossing of level in either direction within [start, end]."""
    found = rfcheck.last_crossing(time, values, level, start, end)
    if found is None:
        raise BenchError(f"no crossing of {level:.4g} between {start:.4e} and {end:.4e} s")
    return found


def integral(time, values, start, end):
    """Trapezoidal integral of values over [start, end]."""
    if end <= start:
        raise BenchError("integral: empty window")
    if start < time[0] or end > time[-1]:
        raise BenchError(f"integral: window {start:.4e} to {end:.4e} s lies outside the run")
    points = [start] + [t for t in time if start < t < end] + [end]
    samples = [rfcheck.value_at(time, values, t) for t in points]
    return sum((points[i + 1] - points[i]) * (samples[i] + samples[i + 1]) / 2
               for i in range(len(points) - 1))


def average(time, values, start, end):
    return integral(time, values, start, end) / (end - start)


def capacitance_from_slope(current, rate):
    """Capacitance that a current discharging a node gives at the falling rate (V/s, negative)."""
    if current <= 0 or rate >= 0:
        raise BenchError(f"capacitance: needs a positive current and a falling node "
                         f"(current {current:.4g} A, rate {rate:.4g} V/s)")
    return current / -rate


def charge_capacitance(charge, swing):
    if swing == 0:
        raise BenchError("capacitance: zero swing")
    capacitance = abs(charge / swing)
    if capacitance == 0:
        raise BenchError("capacitance: no charge moved")
    return capacitance


def settle_time(time, values, start, tolerance):
    """Time after start at which values enter and stay within tolerance (relative) of the last value."""
    final = values[-1]
    band = abs(final) * tolerance
    if band == 0:
        raise BenchError("settle: final value is zero")
    last_out = None
    for t, v in zip(time, values):
        if t >= start and abs(v - final) > band:
            last_out = t
    if last_out is None:
        return 0.0
    # a level that settles only in the last tenth of the run is taken as still moving
    if last_out >= start + 0.9 * (time[-1] - start):
        raise BenchError("settle: still outside the band near the end of the run")
    return last_out - start


def error_pct(model, reference):
    if reference is None or model is None or not reference > 0:
        raise BenchError(f"error: reference {reference} is not a positive time")
    return 100 * (model - reference) / reference


def parse_figures(text):
    """name = number lines; any other non-blank line is an error."""
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        found = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if not found:
            raise BenchError(f"line {number}: '{line.strip()}' is not 'name = number'")
        try:
            value = float(found.group(2))
        except ValueError:
            raise BenchError(f"line {number}: '{found.group(2)}' is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"line {number}: {found.group(1)} is not finite")
        figures[found.group(1)] = value
    return figures


def split_by_mode(schedule, mode):
    """The schedule with only the reads of one mode timed; every read is still checked."""
    subset = copy.deepcopy(schedule)
    for read in subset["reads"]:
        read["timed"] = bool(read["timed"]) and read["mode"] == mode
    if not any(read["timed"] for read in subset["reads"]):
        raise BenchError(f"schedule has no timed read in mode {mode}")
    return subset


def access_by_mode(data, schedule, vdd):
    """Bit errors of the whole schedule and the access time of each mode, in ns."""
    result = rfcheck.score(data, schedule, vdd)
    errors = result["bit_errors"] + result["protocol_errors"]
    access = {}
    for mode in ("fast", "lp"):
        timed = rfcheck.score(data, split_by_mode(schedule, mode), vdd)
        if timed["access_ns"] is None:
            raise BenchError(f"no timed bit changed in mode {mode}")
        access[mode] = timed["access_ns"]
    return errors, result["misses"], access


# simulation

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_CORNER", "SIGNOFF_IREF", "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    settings = {name: os.environ[name] for name in names}
    settings["vdd"] = float(settings["SIGNOFF_VDD"])
    settings["iref"] = float(settings["SIGNOFF_IREF"])
    settings["cells"] = (pathlib.Path(settings["PDK_ROOT"]) / "sky130A" / "libs.ref"
                         / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "cells"):
        if not pathlib.Path(settings[key]).is_file():
            raise BenchError(f"{settings[key]}: no such file")
    return settings


def run_ngspice(directory, name, text):
    deck = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    deck.write_text(text)
    (directory / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on the PATH")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {done.returncode}, see {log}")
    for line in (done.stdout + done.stderr).splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "timestep too small" in lowered:
            raise BenchError(f"{name}: {line.strip()}")
    return done.stdout


def preamble(settings, title):
    return [title, f".include {settings['SIGNOFF_HEADER']}", f".include {settings['SIGNOFF_NETLIST']}",
            f".include {settings['cells']}", OPTIONS, ""]


def column_ports(rwl, wwl, rest):
    return " ".join(rwl + wwl + rest)


def device_name(netlist_path, gate, terminals):
    """Instance of the rf_column nfet with this gate and these two channel terminals."""
    inside = False
    for line in pathlib.Path(netlist_path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == "rf_column"
            continue
        if fields[0].lower() == ".ends":
            inside = False
            continue
        if inside and fields[0][0] in "xX" and len(fields) > 5 and "nfet" in fields[5]:
            if fields[2] == gate and {fields[1], fields[3]} == set(terminals):
                return fields[0].lower()
    raise BenchError(f"no nfet with gate {gate} between {terminals} in rf_column")


# block benches

def column_deck(settings):
    """Pin capacitance of one column, its bitline capacitance and its read current."""
    vdd = settings["vdd"]
    steps = [("VBN", 0.6), ("VCN", 1.0), ("VREF", vdd - 0.2), ("PRE_N", vdd), ("RBL_DOWN", -0.3),
             ("RBL_UP", 0.3), ("RWL", vdd), ("SAE_F", vdd), ("SAE_L", vdd), ("SAL", vdd), ("WDE", vdd),
             ("WWL", vdd)]
    start = {name: (1 + 2 * index) * 1e-9 for index, (name, _) in enumerate(steps)}
    stop = start["WWL"] + 2e-9

    def ramp(name, low, high):
        at = start[name]
        return f"pwl(0 {low} {at:.4e} {low} {at + 100e-12:.4e} {high})"

    rwl = ["0"] * ROWS
    rwl[SELECTED_ONE] = "rwl"
    wwl = ["0"] * ROWS
    wwl[SELECTED_ONE] = "wwl"
    lines = preamble(settings, "model column: pin capacitance, bitline capacitance and read current")
    lines += [f"vdd vdd 0 {vdd}",
              f"vvbn vbn 0 {ramp('VBN', 0, 0.6)}",
              f"vvcn vcn 0 {ramp('VCN', 0, 1.0)}",
              f"vvref vref 0 {ramp('VREF', 0, vdd - 0.2)}",
              f"vpre_n pre_n 0 {ramp('PRE_N', 0, vdd)}",
              f"vrbl rbl 0 pwl(0 {vdd} {start['RBL_DOWN']:.4e} {vdd} {start['RBL_DOWN'] + 100e-12:.4e} "
              f"{vdd - 0.3} {start['RBL_UP']:.4e} {vdd - 0.3} {start['RBL_UP'] + 100e-12:.4e} {vdd})",
              f"vrwl rwl 0 {ramp('RWL', 0, vdd)}",
              f"vsae_f sae_f 0 {ramp('SAE_F', 0, vdd)}",
              f"vsae_l sae_l 0 {ramp('SAE_L', 0, vdd)}",
              f"vsal sal 0 {ramp('SAL', 0, vdd)}",
              f"vwde wde 0 {ramp('WDE', 0, vdd)}",
              f"vwwl wwl 0 {ramp('WWL', 0, vdd)}",
              "vd d 0 0",
              "xcol " + column_ports(rwl, wwl, ["rbl", "wbl", "wblb", "pre_n", "wde", "d", "vref", "vbn",
                                                "vcn", "sae_f", "sae_l", "sal", "q", "vdd", "0"]) + " rf_column",
              "xqload q 0 0 vdd vdd q_n sky130_fd_sc_hd__inv_1",
              "cq q 0 11f",
              ".ic " + " ".join(f"v(xcol.xc{row}_q)={vdd} v(xcol.xc{row}_qb)=0" for row in range(ROWS)),
              "",
              ".control",
              f"tran 5p {stop:.4e}",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata column.data i(vvbn) i(vvcn) i(vvref) i(vpre_n) i(vrbl) i(vrwl) i(vsae_f) i(vsae_l) "
              "i(vsal) i(vwde) i(vwwl)",
              ".endc", ".end", ""]
    return "\n".join(lines), steps, start


def measure_column(data, steps, start):
    time = data["time"]
    figures = {}
    for name, swing in steps:
        at = start[name]
        source = "rbl" if name.startswith("RBL") else name.lower()
        current = data[f"i(v{source})"]
        charge = integral(time, current, at - 50e-12, at + 1.5e-9)
        figures[name] = charge_capacitance(charge, swing)
    figures["RBL"] = (figures.pop("RBL_DOWN") + figures.pop("RBL_UP")) / 2

    # the read stack draws from the held bitline once the wordline is up
    at = start["RWL"]
    figures["read_current"] = -average(time, data["i(vrbl)"], at + 1.0e-9, at + 1.9e-9)
    if figures["read_current"] <= 0:
        raise BenchError("column: no read current into the held bitline")
    return figures


def line_loads(pins):
    """Wire estimate plus 15 more columns' input capacitance on each shared line, in F."""
    wires = wire_estimates()
    loads = {}
    for line in SHARED_LINES:
        loads[line] = wires[line] + 15 * pins[line]
    loads["RWL"] = wires["RWL0"] + 15 * pins["RWL"]
    loads["WWL"] = wires["WWL0"] + 15 * pins["WWL"]
    for line in ("RWLE", "WWLE", "BIAS_EN", "RAQ0", "WAQ0", "WD0"):
        loads[line] = wires[line]
    return loads


def wire_estimates():
    path = ROOT / "spice" / "wire_loads.spice"
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    values = {}
    units = {"f": 1e-15, "p": 1e-12, "a": 1e-18}
    for line in path.read_text().splitlines():
        found = re.match(r"cw_\w+\s+(\S+)\s+VSS\s+([0-9.]+)([fpa])\s*$", line)
        if found:
            values[found.group(1)] = float(found.group(2)) * units[found.group(3)]
    needed = SHARED_LINES + ["RWL0", "WWL0", "RWLE", "WWLE", "BIAS_EN", "RAQ0", "WAQ0", "WD0"]
    missing = [name for name in needed if name not in values]
    if missing:
        raise BenchError("wire_loads.spice: no estimate for " + ", ".join(missing))
    return values


class Schedule:
    """Piecewise-linear levels of the driven lines of the read deck."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.levels = {}

    def set(self, line, at, value):
        history = self.levels.setdefault(line, [(0.0, 0)])
        if at == 0.0:
            history[0] = (0.0, value)
        elif history[-1][1] != value:
            history.append((at, value))

    def pulse(self, line, first, last):
        self.set(line, first, 1)
        self.set(line, last, 0)

    def pwl(self, line):
        history = self.levels.get(line, [(0.0, 0)])
        points = [f"0 {history[0][1] * self.vdd}"]
        for (_, before), (at, value) in zip(history, history[1:]):
            points.append(f"{at:.6e} {before * self.vdd} {at + EDGE:.6e} {value * self.vdd}")
        return "pwl(" + " ".join(points) + ")"


def read_timeline():
    """Reads and a write in sequencer order: one untimed fast read, two timed fast reads of
    opposite values, a write, and two low-power reads of opposite values."""
    h, hl = FAST_HALF, LP_HALF
    accesses = []
    begin = 10e-9
    for row in (SELECTED_ONE, SELECTED_ZERO, SELECTED_ONE):
        accesses.append({"kind": "read", "mode": "fast", "row": row, "start": begin})
        begin += 16 * h
    accesses.append({"kind": "write", "mode": "fast", "row": WRITTEN_ROW, "start": begin})
    begin += 16 * h
    for row in (SELECTED_ZERO, SELECTED_ONE):
        accesses.append({"kind": "read", "mode": "lp", "row": row, "start": begin})
        begin += 8 * hl
    return accesses, begin


def read_deck(settings, loads, accesses, stop):
    vdd = settings["vdd"]
    h, hl = FAST_HALF, LP_HALF
    schedule = Schedule(vdd)
    schedule.set("BIAS_EN", 0.0, 1)
    schedule.set("D", 0.0, 1)
    for access in accesses:
        at = access["start"]
        if access["kind"] == "read":
            half = h if access["mode"] == "fast" else hl
            off, precharge = (5, 6) if access["mode"] == "fast" else (3, 4)
            sense = "SAE_F" if access["mode"] == "fast" else "SAE_L"
            for bit in range(4):
                schedule.set(f"RA{bit}", at, (access["row"] >> bit) & 1)
            schedule.pulse("PRE_N", at + half, at + precharge * half)
            schedule.pulse("RWLE", at + half, at + off * half)
            schedule.pulse(sense, at + 2 * half, at + off * half)
            schedule.pulse("SAL", at + 2 * half, at + off * half)
        else:
            for bit in range(4):
                schedule.set(f"WA{bit}", at, (access["row"] >> bit) & 1)
            schedule.set("D", at, 0)
            schedule.pulse("WDE", at + 7 * h, at + 12 * h)
            schedule.pulse("WWLE", at + 7 * h, at + 11 * h)

    strong = ["PRE_N", "RWLE", "WWLE", "WDE", "SAE_F", "SAE_L", "SAL"]
    weak = ["BIAS_EN", "D"] + [f"RA{bit}" for bit in range(4)] + [f"WA{bit}" for bit in range(4)]
    lines = preamble(settings, "model read: one column through its decoders and bias in sequencer order")
    lines += [f"vcol vdd_col 0 {vdd}", f"vdec vdd_dec 0 {vdd}", f"vbias vdd_bias 0 {vdd}",
              f"vdrv vdd_drv 0 {vdd}", f"viref_supply iref_supply 0 {vdd}",
              f"iiref iref_supply iref {settings['iref']}", "riref iref_supply iref 100meg",
              f"vref_source vref_source 0 {vdd - 0.2}", "rref vref_source vref 1k", "cref vref 0 2p", ""]
    for line in strong + weak:
        node = line.lower()
        cell = "sky130_fd_sc_hd__buf_4" if line in strong else "sky130_fd_sc_hd__buf_2"
        lines += [f"v{node} {node}_in 0 {schedule.pwl(line)}",
                  f"r{node} {node}_in {node}_buf {SOURCE_OHMS}",
                  f"xb{node} {node}_buf 0 0 vdd_drv vdd_drv {node} {cell}"]
    lines.append("")

    # loads: wire estimates and the other 15 columns
    caps = {"pre_n": loads["PRE_N"], "wde": loads["WDE"], "sae_f": loads["SAE_F"], "sae_l": loads["SAE_L"],
            "sal": loads["SAL"], "vbn": loads["VBN"], "vcn": loads["VCN"], "vref": loads["VREF"],
            "rwle": loads["RWLE"], "wwle": loads["WWLE"], "bias_en": loads["BIAS_EN"], "d": loads["WD0"]}
    caps.update({f"ra{bit}": loads["RAQ0"] for bit in range(4)})
    caps.update({f"wa{bit}": loads["WAQ0"] for bit in range(4)})
    caps.update({f"rwl{row}": loads["RWL"] for row in range(ROWS)})
    caps.update({f"wwl{row}": loads["WWL"] for row in range(ROWS)})
    lines += [f"c_{node} {node} 0 {value:.4e}" for node, value in caps.items()]
    lines.append("")

    rwl = [f"rwl{row}" for row in range(ROWS)]
    wwl = [f"wwl{row}" for row in range(ROWS)]
    lines += ["xread ra0 ra1 ra2 ra3 rwle " + " ".join(rwl) + " vdd_dec 0 rf_decoder",
              "xwrite wa0 wa1 wa2 wa3 wwle " + " ".join(wwl) + " vdd_dec 0 rf_decoder",
              "xbias iref bias_en vbn vcn vdd_bias 0 rf_bias",
              "xcol " + column_ports(rwl, wwl, ["rbl", "wbl", "wblb", "pre_n", "wde", "d", "vref", "vbn", "vcn",
                                                "sae_f", "sae_l", "sal", "q", "vdd_col", "0"]) + " rf_column",
              "xqload q 0 0 vdd_col vdd_col q_n sky130_fd_sc_hd__inv_1",
              "cq q 0 11f"]
    stored = {row: 1 for row in range(ROWS)}
    stored[SELECTED_ZERO] = 0
    lines.append(".ic " + " ".join(f"v(xcol.xc{row}_q)={stored[row] * vdd} v(xcol.xc{row}_qb)={(1 - stored[row]) * vdd}"
                                   for row in range(ROWS)))
    fast_cascode = device_name(settings["SIGNOFF_NETLIST"], "VCN", ("xsa_fast_cascode", "xsa_tail"))
    low_cascode = device_name(settings["SIGNOFF_NETLIST"], "VCN", ("xsa_low_cascode", "xsa_tail"))
    saves = ["v(q)", "v(rbl)", "v(vref)", "v(rwle_buf)", "v(wwle_buf)", "v(sae_f_buf)", "v(sae_l_buf)",
             f"v(rwl{SELECTED_ONE})", f"v(rwl{SELECTED_ZERO})", f"v(wwl{WRITTEN_ROW})",
             f"v(xcol.xc{WRITTEN_ROW}_q)", "i(vcol)", "i(vdec)", "i(vbias)", "i(vdrv)",
             f"@m.xcol.{fast_cascode}.msky130_fd_pr__nfet_01v8[id]",
             f"@m.xcol.{low_cascode}.msky130_fd_pr__nfet_01v8[id]"]
    lines += ["", ".control", "save " + " ".join(saves), f"tran 10p {stop:.4e} 0 0.2n",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata read.data " + " ".join(saves), ".endc", ".end", ""]
    return "\n".join(lines)


def measure_read(data, accesses, vdd):
    time = data["time"]
    h, hl = FAST_HALF, LP_HALF
    mid = vdd / 2
    q = data["v(q)"]
    rbl = data["v(rbl)"]
    figures = {}
    cascode = [name for name in data if name.startswith("@m.")]
    if len(cascode) != 2:
        raise BenchError("read: cascode currents not in the data")
    tails = {"fast": data[cascode[0]], "lp": data[cascode[1]]}

    # static supply currents, active idle before the first access
    quiet = (2e-9, accesses[0]["start"] - 1e-9)
    supplies = ["i(vcol)", "i(vdec)", "i(vbias)", "i(vdrv)"]
    static = {name: -average(time, data[name], *quiet) for name in supplies}

    sense_delay = {}
    for index, access in enumerate(accesses):
        at = access["start"]
        mode = access["mode"]
        half = h if mode == "fast" else hl
        span = 16 * h if mode == "fast" else 8 * hl
        energy = {name: vdd * (-integral(time, data[name], at, at + span) - static[name] * span)
                  for name in supplies}
        if access["kind"] == "write":
            wordline = crossing(time, data[f"v(wwl{WRITTEN_ROW})"], mid, True, at + 6 * h)
            flipped = crossing(time, data[f"v(xcol.xc{WRITTEN_ROW}_q)"], mid, False, wordline - 1e-9)
            figures["write_flip_ns"] = (flipped - wordline) * 1e9
            enable = crossing(time, data["v(wwle_buf)"], mid, True, at + 6 * h)
            figures["write_decoder_ns"] = (wordline - enable) * 1e9
            figures["write_column_pj"] = energy["i(vcol)"] * 1e12
            figures["write_shared_pj"] = (energy["i(vdec)"] + energy["i(vdrv)"] + energy["i(vbias)"]) * 1e12
            continue
        # the first read only sets the latch, so that every timed read moves Q
        if index == 0:
            continue
        enable_line = "v(sae_f_buf)" if mode == "fast" else "v(sae_l_buf)"
        enable = crossing(time, data[enable_line], mid, True, at + 1.5 * half)
        window_end = at + (5 if mode == "fast" else 3) * half
        settled = last_crossing(time, q, mid, enable, window_end + 2e-9)
        value = 1 if access["row"] == SELECTED_ONE else 0
        sense_delay[(mode, value)] = (settled - enable) * 1e9
        figures[f"read_column_{mode}_{value}_pj"] = energy["i(vcol)"] * 1e12
        figures[f"read_shared_{mode}_{value}_pj"] = (energy["i(vdec)"] + energy["i(vdrv)"]
                                                      + energy["i(vbias)"]) * 1e12
        # the tail is read while the pair is balanced toward a high bitline, before the output settles
        if value == 0:
            figures[f"tail_{mode}_ua"] = average(time, tails[mode], enable + 0.2 * (window_end - enable),
                                                 enable + 0.5 * (window_end - enable)) * 1e6
        release = crossing(time, data["v(rwle_buf)"], mid, True, at + 0.5 * half)
        selected = SELECTED_ONE if value else SELECTED_ZERO
        wordline = crossing(time, data[f"v(rwl{selected})"], mid, True, release)
        figures.setdefault("decoder_ns", []).append((wordline - release) * 1e9)
        if mode == "fast" and value == 1:
            top = crossing(time, rbl, vdd - 0.05, False, wordline - 0.5e-9)
            bottom = crossing(time, rbl, vdd - 0.25, False, top)
            figures["rbl_slope"] = -0.2 / (bottom - top)
        if mode == "lp" and value == 0:
            figures["swing_high_mv"] = (rfcheck.value_at(time, rbl, enable)
                                        - rfcheck.value_at(time, data["v(vref)"], enable)) * 1e3

    figures["decoder_ns"] = max(figures["decoder_ns"])
    for mode in ("fast", "lp"):
        for value in (0, 1):
            if (mode, value) not in sense_delay:
                raise BenchError(f"read: no sense delay for {mode} reads of {value}")
            figures[f"sense_{mode}_{value}_ns"] = sense_delay[(mode, value)]
    figures["idle_column_ua"] = static["i(vcol)"] * 1e6
    figures["idle_decoders_ua"] = static["i(vdec)"] * 1e6
    figures["idle_bias_ua"] = static["i(vbias)"] * 1e6
    return figures


def leakage_deck(settings):
    """Supply current of a column, both decoders and the bias in active idle and in standby."""
    vdd = settings["vdd"]
    lines = preamble(settings, "model leakage: active idle and standby")
    for state in ("idle", "standby"):
        asleep = state == "standby"
        level = {"bias_en": 0 if asleep else vdd, "pre_n": vdd if asleep else 0,
                 "address": vdd if asleep else 0, "d": vdd if asleep else 0}
        s = state
        lines += [f"vcol_{s} {s}_col 0 {vdd}", f"vdec_{s} {s}_dec 0 {vdd}", f"vbias_{s} {s}_bias 0 {vdd}",
                  f"vlevel_{s} {s}_level 0 {level['address']}", f"vpre_{s} {s}_pre_n 0 {level['pre_n']}",
                  f"ven_{s} {s}_bias_en 0 {level['bias_en']}", f"vd_{s} {s}_d 0 {level['d']}",
                  f"vref_{s} {s}_vref 0 {vdd - 0.2}"]
        if asleep:
            lines.append(f"riref_{s} {s}_iref 0 100meg")
        else:
            lines += [f"viref_{s} {s}_iref_supply 0 {vdd}", f"iiref_{s} {s}_iref_supply {s}_iref {settings['iref']}"]
        address = " ".join([f"{s}_level"] * 4)
        rwl = [f"{s}_rwl{row}" for row in range(ROWS)]
        wwl = [f"{s}_wwl{row}" for row in range(ROWS)]
        lines += [f"xread_{s} {address} 0 " + " ".join(rwl) + f" {s}_dec 0 rf_decoder",
                  f"xwrite_{s} {address} 0 " + " ".join(wwl) + f" {s}_dec 0 rf_decoder",
                  f"xbias_{s} {s}_iref {s}_bias_en {s}_vbn {s}_vcn {s}_bias 0 rf_bias",
                  f"xcol_{s} " + column_ports(rwl, wwl, [f"{s}_rbl", f"{s}_wbl", f"{s}_wblb", f"{s}_pre_n", "0",
                                                         f"{s}_d", f"{s}_vref", f"{s}_vbn", f"{s}_vcn", "0", "0", "0",
                                                         f"{s}_q", f"{s}_col", "0"]) + " rf_column",
                  f"xqload_{s} {s}_q 0 0 {s}_col {s}_col {s}_q_n sky130_fd_sc_hd__inv_1", ""]
        # The cells and the latch are bistable, and a plain operating point settled every cell on
        # its balance point, where both pull-ups conduct. Each starts from a stored state instead,
        # and the currents are read after a short transient.
        rbl_level = 0 if asleep else vdd
        lines.append(f".ic v({s}_rbl)={rbl_level} " + " ".join(
            f"v(xcol_{s}.xc{row}_q)={(row % 2) * vdd} v(xcol_{s}.xc{row}_qb)={(1 - row % 2) * vdd}"
            for row in range(ROWS)) + f" v(xcol_{s}.xsa_latch)={vdd} v(xcol_{s}.xsa_latch_n)=0")
    # 16 cells holding a one leak from a bitline held at VDD, with the precharge off
    rwl = " ".join(["0"] * 2 * ROWS)
    lines += [f"vrbl_hold held_rbl 0 {vdd}", f"vpre_hold held_pre_n 0 {vdd}", f"vcol_hold held_col 0 {vdd}",
              f"xcol_hold {rwl} held_rbl held_wbl held_wblb held_pre_n 0 0 0 0 0 0 0 0 held_q held_col 0 rf_column",
              ".ic " + " ".join(f"v(xcol_hold.xc{row}_q)={vdd} v(xcol_hold.xc{row}_qb)=0" for row in range(ROWS)), ""]

    lines += [".control", "tran 2n 1u",
              "meas tran bitline_leak avg i(vrbl_hold) from=0.8u to=1u",
              "echo \"bitline_leak = $&bitline_leak\""]
    for state in ("idle", "standby"):
        for part in ("col", "dec", "bias"):
            lines.append(f"meas tran {state}_{part} avg i(v{part}_{state}) from=0.8u to=1u")
            lines.append(f"echo \"{state}_{part} = $&{state}_{part}\"")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure_leakage(stdout):
    figures = {}
    for line in stdout.splitlines():
        found = re.fullmatch(r"\s*((?:idle|standby)_(?:col|dec|bias)|bitline_leak)\s*=\s*(\S+)\s*", line)
        if found:
            figures[found.group(1)] = -float(found.group(2))
    if len(figures) != 7:
        raise BenchError("leakage: expected seven currents, found " + ", ".join(sorted(figures)))
    totals = {"bitline": max(figures["bitline_leak"], 0.0)}
    for state in ("idle", "standby"):
        totals[state] = (ROWS * figures[f"{state}_col"] + 2 * figures[f"{state}_dec"]
                         + figures[f"{state}_bias"]) * 1e6
    return totals


def wake_deck(settings, loads):
    vdd = settings["vdd"]
    at = 20e-9
    lines = preamble(settings, "model wake: bias from standby with the lines of 16 columns")
    lines += [f"vdd vdd 0 {vdd}", f"viref_supply iref_supply 0 {vdd}",
              f"iiref iref_supply iref {settings['iref']}", "riref iref_supply iref 100meg",
              f"ven bias_en_in 0 pwl(0 0 {at:.4e} 0 {at + EDGE:.4e} {vdd})",
              f"ren bias_en_in bias_en_buf {SOURCE_OHMS}",
              "xben bias_en_buf 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2",
              f"cen bias_en 0 {loads['BIAS_EN']:.4e}",
              "xbias iref bias_en vbn vcn vdd 0 rf_bias",
              f"cvbn vbn 0 {loads['VBN'] + loads['VBN_OWN']:.4e}",
              f"cvcn vcn 0 {loads['VCN'] + loads['VCN_OWN']:.4e}",
              "", ".control", "save v(vbn) v(vcn) v(bias_en_buf)", "tran 1n 3u 0 5n",
              "set wr_singlescale", "set wr_vecnames", "wrdata wake.data v(vbn) v(vcn) v(bias_en_buf)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def measure_wake(data, vdd):
    time = data["time"]
    enable = crossing(time, data["v(bias_en_buf)"], vdd / 2, True, 0.0)
    return max(settle_time(time, data["v(vbn)"], enable, 0.01),
               settle_time(time, data["v(vcn)"], enable, 0.01)) * 1e9


# The clock-to-line delays are the routed sequencer's at the corner, from the flow's timing that
# the co-simulation's delay cell is written from. The model gives every line of a kind the
# slowest array line's delay.
def sequencer_delays(corner, logs=None):
    path = pathlib.Path(logs or sequencer_delays_module.LOGS) / f"{corner}.log"
    try:
        return sequencer_delays_module.model_delays(path)
    except sequencer_delays_module.DelayError as error:
        raise BenchError(str(error)) from error


# fit

def fit(vdd, iref, pins, read, leakage, wake_ns, delays):
    """Model parameters from the block figures, all in ns, fF, uA, pJ and V."""
    flop_ns, xor_ns = delays
    params = {"VDD": vdd, "VREF": vdd - 0.2, "IREF_UA": iref * 1e6,
              "FLOP_NS": flop_ns, "XOR_NS": xor_ns}
    params["DECODER_NS"] = read["decoder_ns"]
    params["WRITE_DECODER_NS"] = read["write_decoder_ns"]
    params["WRITE_MIN_NS"] = read["write_flip_ns"]
    rbl_ff = pins["RBL"] * 1e15
    params["RBL_FF"] = rbl_ff
    params["READ_UA"] = pins["read_current"] * 1e6
    params["LEAK15_UA"] = leakage["bitline"] * 15 / 16 * 1e6
    params["RBL_READ_FF"] = capacitance_from_slope(pins["read_current"], read["rbl_slope"]) * 1e15
    params["OFFSET_V"] = 0.045
    params["WAKE_NS"] = wake_ns

    # t = output + c * v / i per output edge: two tails give two equations for two unknowns
    fast, lp = read["tail_fast_ua"], read["tail_lp_ua"]
    if not 0 < lp < fast:
        raise BenchError(f"fit: tail currents out of order (fast {fast:.3g} uA, low power {lp:.3g} uA)")
    params["TAIL_FAST_UA"] = fast
    params["TAIL_LP_UA"] = lp
    swing = vdd / 2
    for value, edge in ((1, "RISE"), (0, "FALL")):
        t_fast, t_lp = read[f"sense_fast_{value}_ns"], read[f"sense_lp_{value}_ns"]
        # an edge that the tail does not set (the latch passing the resting output) fits no slew
        slew_ff = max((t_lp - t_fast) / (swing / lp - swing / fast), 0.0)
        output = (t_fast - slew_ff * swing / fast) if slew_ff > 0 else (t_fast + t_lp) / 2
        params[f"SENSE_{edge}_FF"] = slew_ff
        params[f"SENSE_{edge}_OUT_NS"] = output
    params["SENSE_SWING_V"] = swing

    for mode in ("fast", "lp"):
        column = (read[f"read_column_{mode}_0_pj"] + read[f"read_column_{mode}_1_pj"]) / 2
        shared = (read[f"read_shared_{mode}_0_pj"] + read[f"read_shared_{mode}_1_pj"]) / 2
        params[f"READ_{mode.upper()}_PJ"] = BITS * column + shared
    params["WRITE_PJ"] = BITS * read["write_column_pj"] + read["write_shared_pj"]
    params["LEAK_IDLE_UA"] = leakage["idle"]
    params["LEAK_STANDBY_UA"] = leakage["standby"]
    return params


def params_text(params, corner):
    lines = [f"// generated by model/model_bench.py at {corner}, do not edit"]
    for name, value in params.items():
        lines.append(f"`define RF_{name} {value:.6g}")
    return "\n".join(lines) + "\n"


# model run

def pin_events(deck_path):
    """Digital events of bench/model_read.sp: (time, pin, value) at the middle of each edge."""
    text = pathlib.Path(deck_path).read_text()
    joined = re.sub(r"\n\+", " ", text)
    events = []
    for found in re.finditer(r"^v(\w+)\s+(\w+)_SOURCE\s+0\s+pwl\(([^)]*)\)", joined, re.MULTILINE):
        pin = found.group(2)
        fields = found.group(3).split()
        if len(fields) % 2:
            raise BenchError(f"{deck_path}: odd pwl of {pin}")
        points = []
        for at, level in zip(fields[0::2], fields[1::2]):
            if level == "0":
                bit = 0
            elif level == "{vdd}":
                bit = 1
            else:
                raise BenchError(f"{deck_path}: level '{level}' of {pin} is neither 0 nor {{vdd}}")
            points.append((float(at), bit))
        events.append((0.0, pin, points[0][1]))
        for (t0, b0), (t1, b1) in zip(points, points[1:]):
            if b0 != b1:
                events.append(((t0 + t1) / 2, pin, b1))
    pins = {pin for _, pin, _ in events}
    expected = {"RST_N", "MODE", "SLEEP", "RE", "WE"} | {f"RA{i}" for i in range(4)} \
        | {f"WA{i}" for i in range(4)} | {f"D{i}" for i in range(BITS)}
    if pins != expected:
        raise BenchError(f"{deck_path}: pins {sorted(expected - pins)} missing")
    clock = pathlib.Path(deck_path).with_suffix(".clock")
    for number, line in enumerate(clock.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        fields = line.split()
        if len(fields) != 2 or fields[1] not in ("0s", "1s"):
            raise BenchError(f"{clock}:{number}: '{line}' is not a clock event")
        events.append((float(fields[0]), "CLK", int(fields[1][0])))
    stop = re.search(r"^tran\s+\S+\s+(\S+)", text, re.MULTILINE)
    if not stop:
        raise BenchError(f"{deck_path}: no tran line")
    return sorted(events, key=lambda event: event[0]), float(stop.group(1))


def stimulus_text(events, stop):
    lines = ["// generated by model/model_bench.py from bench/model_read.sp, do not edit"]
    now = 0.0
    for at, pin, value in events:
        if at > now:
            lines.append(f"#({(at - now) * 1e9:.6f});")
            now = at
        name = pin.lower()
        found = re.fullmatch(r"(ra|wa|d)(\d+)", name)
        target = f"{found.group(1)}[{found.group(2)}]" if found else name
        lines.append(f"{target} = 1'b{value};")
    lines.append(f"#({(stop - now) * 1e9:.6f});")
    return "\n".join(lines) + "\n"


def run_model(directory, params_path, stimulus_path, vdd):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("iverilog or vvp is not on the PATH")
    binary = directory / "model_tb.vvp"
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), "-I", str(directory), "-I", str(ROOT / "model" / "params"),
         "-s", "model_tb", str(params_path)] + sources,
        cwd=directory, capture_output=True, text=True)
    (directory / "model_compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise BenchError("iverilog failed: " + (compile_run.stderr.strip().splitlines() or ["?"])[0])
    run = subprocess.run(["vvp", "-n", str(binary), f"+stimulus={stimulus_path}",
                          f"+data={directory / 'model_read_model.data'}", f"+vdd={vdd}"],
                         cwd=directory, capture_output=True, text=True)
    (directory / "model_run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode}")
    figures = {}
    for line in run.stdout.splitlines():
        if line.startswith("model: "):
            figures.update(parse_figures(line[len("model: "):]))
    needed = ["unknown_bits", "read_energy_fast_pj", "read_energy_lp_pj", "write_energy_pj",
              "leakage_idle_ua", "leakage_standby_ua"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise BenchError("model run printed no " + ", ".join(missing))
    return figures


# transistor read

def transistor_deck(settings):
    text = (ROOT / "bench" / "model_read.sp").read_text()
    include = ".include ../spice/kiedualport.spice"
    if text.count(include) != 1:
        raise BenchError("bench/model_read.sp: expected one include of the macro")
    top = (ROOT / "spice" / "kiedualport.spice").read_text()
    top = "\n".join(line for line in top.splitlines() if not line.lower().startswith(".include"))
    sequencer = (ROOT / "spice" / "rf_sequencer.spice").read_text().replace("$ROOT", str(ROOT))
    parts = [f".include {settings['SIGNOFF_HEADER']}", f".include {settings['SIGNOFF_NETLIST']}",
             f".include {settings['cells']}", OPTIONS, sequencer, f".include {ROOT / 'spice' / 'wire_loads.spice'}",
             top]
    text = text.replace(include, "\n".join(parts)).replace("$ROOT", str(ROOT))
    if "$ROOT" in text:
        raise BenchError("model_read deck still holds $ROOT")
    return text


def main():
    try:
        settings = environment()
        directory = pathlib.Path(settings["SIGNOFF_DIR"])
        directory.mkdir(parents=True, exist_ok=True)
        vdd = settings["vdd"]
        skip_transistors = os.environ.get("MODEL_BENCH_SKIP_TRANSISTORS") == "1"
        delays = sequencer_delays(settings["SIGNOFF_CORNER"])

        # block benches
        text, steps, start = column_deck(settings)
        run_ngspice(directory, "column", text)
        pins = measure_column(rfcheck.read_data(directory / "column.data"), steps, start)
        loads = line_loads(pins)
        loads["VBN_OWN"], loads["VCN_OWN"] = pins["VBN"], pins["VCN"]

        accesses, stop = read_timeline()
        run_ngspice(directory, "read", read_deck(settings, loads, accesses, stop + 2e-9))
        read = measure_read(rfcheck.read_data(directory / "read.data"), accesses, vdd)

        leakage = measure_leakage(run_ngspice(directory, "leakage", leakage_deck(settings)))
        run_ngspice(directory, "wake", wake_deck(settings, loads))
        wake_ns = measure_wake(rfcheck.read_data(directory / "wake.data"), vdd)

        # fit and model run
        params = fit(vdd, settings["iref"], pins, read, leakage, wake_ns, delays)
        params_path = directory / "params.svh"
        params_path.write_text(params_text(params, settings["SIGNOFF_CORNER"]))
        (directory / "params.json").write_text(json.dumps({"params": params, "pins": pins, "read": read},
                                                          indent=1, default=str))
        events, stop_model = pin_events(ROOT / "bench" / "model_read.sp")
        stimulus_path = directory / "model_read_stimulus.svh"
        stimulus_path.write_text(stimulus_text(events, stop_model))
        model = run_model(directory, params_path, stimulus_path, vdd)
        if model["unknown_bits"]:
            raise BenchError(f"model: {int(model['unknown_bits'])} read bits unknown")
        schedule = json.loads((ROOT / "bench" / "model_read.schedule.json").read_text())
        model_data = rfcheck.read_data(directory / "model_read_model.data")
        model_errors, model_misses, model_access = access_by_mode(model_data, schedule, vdd)
        if model_errors:
            raise BenchError("model read wrong: " + "; ".join(model_misses[:4]))

        figures = {}
        if not skip_transistors:
            run_ngspice(directory, "model_read", transistor_deck(settings))
            data = rfcheck.read_data(directory / "model_read.data")
            errors, misses, transistor_access = access_by_mode(data, schedule, vdd)
            if errors:
                raise BenchError("transistor read wrong: " + "; ".join(misses[:4]))
            figures["access_fast_error_pct"] = error_pct(model_access["fast"], transistor_access["fast"])
            figures["access_lp_error_pct"] = error_pct(model_access["lp"], transistor_access["lp"])
        figures["model_access_fast_ns"] = model_access["fast"]
        figures["model_access_lp_ns"] = model_access["lp"]
        if not skip_transistors:
            figures["transistor_access_fast_ns"] = transistor_access["fast"]
            figures["transistor_access_lp_ns"] = transistor_access["lp"]
        for name in ("read_energy_fast_pj", "read_energy_lp_pj", "write_energy_pj",
                     "leakage_idle_ua", "leakage_standby_ua"):
            figures[name] = model[name]
    except (BenchError, rfcheck.CheckError, OSError, ValueError, KeyError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    record = {"corner": settings["SIGNOFF_CORNER"], "temp_c": float(settings["SIGNOFF_TEMP"]), "vdd_v": vdd,
              "figures": figures}
    (directory / "figures.json").write_text(json.dumps(record, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
