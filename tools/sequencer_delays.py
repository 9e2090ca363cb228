#!/usr/bin/env python3
"""Clock-to-line delays of the routed sequencer at each corner of the macro.

netlists: writes build/sequencer/CORNER/rf_sequencer_delay.spice from the flow's timing of each
line (build/flow/lines/CORNER.log, written by flow/run_flow.sh lines), and a schematic view with
the slowest delay of each line over the corners.
compare: after a seq_cosim run, prints the co-simulated delay of each kind of line against the
routed one at the run's corner.
"""

import argparse
import math
import os
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "spice" / "rf_sequencer.spice"
LIMITS = ROOT / "signoff" / "kiedualport.limits.toml"
CORNER_TABLE = ROOT / "flow" / "line_corners.txt"
LOGS = ROOT / "build" / "flow" / "lines"

LINES = (["pre_n", "rwle", "wwle", "wde", "sae_f", "sae_l", "sal", "bias_en", "rdy", "asleep"]
         + [f"raq{i}" for i in range(4)] + [f"waq{i}" for i in range(4)] + [f"wd{i}" for i in range(16)])
XOR_LINES = ("pre_n", "wde", "sae_f", "sae_l", "sal")
ARRAY_FLOP_LINES = tuple(line for line in LINES if line not in XOR_LINES
                         and line not in ("bias_en", "rdy", "asleep"))
KINDS = {"xor": XOR_LINES, "flop": tuple(line for line in LINES if line not in XOR_LINES)}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class DelayError(Exception):
    pass


def read_corner_table(path=CORNER_TABLE):
    table = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2 or not fields[1].startswith("sky130_fd_sc_hd__"):
            raise DelayError(f"{path}:{number}: '{line}' is not a corner and a Liberty name")
        if fields[0] in table:
            raise DelayError(f"{path}:{number}: corner {fields[0]} given twice")
        table[fields[0]] = fields[1]
    if not table:
        raise DelayError(f"{path}: no corners")
    return table


def check_corners(table, limits=LIMITS):
    with open(limits, "rb") as handle:
        corners = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    if not corners:
        raise DelayError(f"{limits}: no corners")
    missing = sorted(set(corners) - set(table))
    extra = sorted(set(table) - set(corners))
    if missing or extra:
        raise DelayError(f"corner table: missing {missing}, not in the limits {extra}")


def read_line_log(path):
    """Liberty name and {line: delay in ns} from one timing run of flow/figures.tcl."""
    text = pathlib.Path(path).read_text()
    liberty = re.findall(r"^liberty = (\S+)$", text, re.MULTILINE)
    if len(liberty) != 1:
        raise DelayError(f"{path}: expected one liberty line")
    delays = {}
    for line in text.splitlines():
        if not line.startswith("delay_"):
            continue
        found = re.fullmatch(rf"delay_(\w+)_ns = ({NUMBER})", line.strip())
        if not found:
            raise DelayError(f"{path}: unreadable line '{line}'")
        name, value = found.group(1), float(found.group(2))
        if name in delays:
            raise DelayError(f"{path}: {name} given twice")
        if not 0 < value < 20:
            raise DelayError(f"{path}: delay of {name} is {value} ns")
        delays[name] = value
    missing = [name for name in LINES if name not in delays]
    unknown = sorted(set(delays) - set(LINES))
    if missing or unknown:
        raise DelayError(f"{path}: lines missing {missing}, unknown {unknown}")
    return liberty[0], delays


def worst(delays, lines):
    return max(delays[line] for line in lines)


def model_delays(path):
    """FLOP_NS and XOR_NS of the model: the slowest line of the array of each kind."""
    _, delays = read_line_log(path)
    return worst(delays, ARRAY_FLOP_LINES), worst(delays, XOR_LINES)


def seconds(text):
    found = re.fullmatch(rf"({NUMBER})(p|n)?", text)
    if not found:
        raise DelayError(f"'{text}' is not a time")
    return float(found.group(1)) * {"p": 1e-12, "n": 1e-9, None: 1.0}[found.group(2)]


def bridge_offset(text):
    """Time from a delay element's output event to the middle of the line's edge at the pin."""
    logic = re.findall(r"^\.model \w+ d_cosim .*\bdelay=(\S+)", text, re.MULTILINE)
    bridge = re.findall(r"^\.model seq_output dac_bridge .*\bt_rise=(\S+) t_fall=(\S+)", text, re.MULTILINE)
    if len(logic) != 1 or len(bridge) != 1:
        raise DelayError("rf_sequencer: expected one d_cosim delay and one seq_output bridge")
    rise, fall = (seconds(value) for value in bridge[0])
    if rise != fall:
        raise DelayError("rf_sequencer: the output bridge rises and falls at different rates")
    return seconds(logic[0]) + rise / 2


def ports():
    return [f"{line}_q" for line in LINES] + [f"{line}_late" for line in LINES]


def check_instance(text):
    """The cell connects by position, so rf_sequencer's instance must list the ports in its order."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.findall(r"^xdelay\s+(.*)$", joined, re.MULTILINE)
    if len(found) != 1:
        raise DelayError("rf_sequencer: expected one xdelay instance")
    words = found[0].split()
    if words[-1] != "rf_sequencer_delay" or words[:-1] != ports():
        raise DelayError("rf_sequencer: xdelay does not list the delay cell's ports in order")


def delay_netlist(title, source, delays, offset):
    out = [f"* {title}",
           f"* generated by tools/sequencer_delays.py from {source}, do not edit",
           "* Each element carries the line's routed delay less the logic's own delay and half the",
           "* output bridge's edge, so the line crosses mid-rail at its pin after the routed delay.",
           ""]
    text = ".subckt rf_sequencer_delay"
    for port in ports():
        if len(text) + len(port) > 98:
            out.append(text)
            text = "+"
        text += " " + port
    out.append(text)
    for line in LINES:
        element = delays[line] * 1e-9 - offset
        if element <= 0:
            raise DelayError(f"{title}: the delay of {line} is shorter than the bridge")
        out.append(f".model delay_{line} d_buffer rise_delay={element * 1e9:.4f}n "
                   f"fall_delay={element * 1e9:.4f}n input_load=1f")
        out.append(f"a{line} {line}_q {line}_late delay_{line}")
    out.append(".ends rf_sequencer_delay")
    return "\n".join(out) + "\n"


def write_netlists(logs, out_dir):
    table = read_corner_table()
    check_corners(table)
    sequencer = SEQUENCER.read_text()
    check_instance(sequencer)
    offset = bridge_offset(sequencer)
    slowest = {}
    for corner, expected in table.items():
        log = pathlib.Path(logs) / f"{corner}.log"
        liberty, delays = read_line_log(log)
        if liberty != expected:
            raise DelayError(f"{log}: timed at {liberty}, the table gives {expected}")
        target = pathlib.Path(out_dir) / corner / "rf_sequencer_delay.spice"
        target.parent.mkdir(parents=True, exist_ok=True)
        title = f"rf_sequencer_delay at {corner}: routed clock-to-line delays at {liberty}"
        target.write_text(delay_netlist(title, os.path.relpath(log, ROOT), delays, offset))
        for line, value in delays.items():
            slowest[line] = max(slowest.get(line, 0.0), value)

    # the schematic view, for runs on schematics alone
    target = pathlib.Path(out_dir) / "rf_sequencer_delay.spice"
    title = "rf_sequencer_delay schematic: the slowest routed clock-to-line delay of each line"
    target.write_text(delay_netlist(title, "the timing at every corner", slowest, offset))


def read_measured(path):
    """{line: delay in ns} printed by bench/seq_cosim.sp as LINE_delay_ns = VALUE."""
    measured = {}
    for line in pathlib.Path(path).read_text().splitlines():
        found = re.fullmatch(rf"\s*(\w+)_delay_ns\s*=\s*({NUMBER})\s*", line)
        if found and found.group(1) in LINES:
            if found.group(1) in measured:
                raise DelayError(f"{path}: {found.group(1)} printed twice")
            measured[found.group(1)] = float(found.group(2))
    return measured


def kind_errors(measured, routed):
    """Per kind: the signed error in % of the measured line farthest from its routed delay."""
    figures = {}
    for kind, lines in KINDS.items():
        seen = [line for line in lines if line in measured]
        if not seen:
            raise DelayError(f"no {kind} line measured")
        errors = []
        for line in seen:
            value = measured[line]
            if not math.isfinite(value) or value <= 0:
                raise DelayError(f"{line}: measured delay {value} ns")
            errors.append(100 * (value - routed[line]) / routed[line])
        figures[f"delay_{kind}_error_pct"] = max(errors, key=abs)
        figures[f"cosim_{kind}_ns"] = max(measured[line] for line in seen)
        figures[f"routed_{kind}_ns"] = worst(routed, seen)
    return figures


def compare(run_log, corner, logs):
    measured = read_measured(run_log)
    _, routed = read_line_log(pathlib.Path(logs) / f"{corner}.log")
    return kind_errors(measured, routed)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    netlists = commands.add_parser("netlists")
    netlists.add_argument("--logs", default=str(LOGS))
    netlists.add_argument("--out", default=str(ROOT / "build" / "sequencer"))
    commands.add_parser("compare")
    args = parser.parse_args(argv)
    try:
        if args.command == "netlists":
            write_netlists(args.logs, args.out)
        else:
            for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER"):
                if not os.environ.get(name):
                    raise DelayError(f"{name} is not set")
            figures = compare(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log",
                              os.environ["SIGNOFF_CORNER"], LOGS)
            for name, value in figures.items():
                print(f"{name} = {value:.4f}")
    except (DelayError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"sequencer_delays: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
