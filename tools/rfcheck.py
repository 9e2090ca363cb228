#!/usr/bin/env python3
"""Score a whole-macro bench run against its schedule.

Usage: rfcheck.py BENCH [DATA SCHEDULE VDD]

With only BENCH, the data is $SIGNOFF_DIR/BENCH.data, the schedule
bench/BENCH.schedule.json and the supply $SIGNOFF_VDD. Prints bit_errors,
bits_read and, where the schedule times reads, access_ns. A request made
while RDY is low and a clock stop while ASLEEP is low each count as an
error.
"""

import json
import os
import pathlib
import sys

BITS = 16


class CheckError(Exception):
    pass


def read_data(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such data file")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header or header[0].lower() != "time":
        raise CheckError(f"{path}: no header line with vector names")
    names = [name.lower() for name in header]
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise CheckError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise CheckError(f"{path}:{number}: {error}") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 2:
        raise CheckError(f"{path}: fewer than two time points")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise CheckError(f"{path}: time runs backwards")
    return columns


def column(data, node):
    key = f"v({node.lower()})"
    if key not in data:
        raise CheckError(f"no vector {key} in the data")
    return data[key]


def value_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise CheckError(f"sample at {when:.4e} s lies outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span <= 0:
        return values[high]
    return values[low] + (values[high] - values[low]) * (when - time[low]) / span


def last_crossing(time, values, level, start, end):
    """Time of the last crossing of level, either way, within [start, end], or None."""
    last = None
    previous_time = start
    previous = value_at(time, values, start)
    for index in range(len(time)):
        if time[index] <= start:
            continue
        now_time = min(time[index], end)
        now = values[index] if time[index] <= end else value_at(time, values, end)
        if (previous < level) != (now < level):
            last = previous_time + (level - previous) * (now_time - previous_time) / (now - previous)
        if time[index] >= end:
            break
        previous_time, previous = now_time, now
    return last


def score(data, schedule, vdd):
    time = data["time"]
    threshold = vdd / 2
    result = {"bit_errors": 0, "protocol_errors": 0, "bits_read": 0, "misses": []}
    access = None

    ready = column(data, "RDY")
    for edge in schedule["requests"]:
        period = next((read["period"] for read in schedule["reads"] if read["edge"] == edge), None)
        look = edge - period / 4 if period else edge
        if value_at(time, ready, look) < threshold:
            result["protocol_errors"] += 1
            result["misses"].append(f"request at {edge:.4e} s made while RDY was low")
    for case in schedule["first_ready"]:
        edge, period = case["edge"], case["period"]
        if value_at(time, ready, edge - period / 4) < threshold:
            raise CheckError(f"RDY still low at the first-RDY request at {edge:.4e} s")
        if value_at(time, ready, edge - period - period / 4) > threshold:
            raise CheckError(f"RDY already high one tick before the first-RDY request at {edge:.4e} s")

    # CLK and IREF may stop only once the macro has acknowledged standby
    if schedule.get("clock_stops"):
        asleep = column(data, "ASLEEP")
        for stop in schedule["clock_stops"]:
            if value_at(time, asleep, stop) < threshold:
                result["protocol_errors"] += 1
                result["misses"].append(f"clock stopped at {stop:.4e} s while ASLEEP was low")

    outputs = [column(data, f"Q{bit}") for bit in range(BITS)]
    for read in schedule["reads"]:
        edge, period, ticks = read["edge"], read["period"], read["ticks"]
        sample = edge + ticks * period
        for bit in range(BITS):
            expect = (read["expect"] >> bit) & 1
            got = int(value_at(time, outputs[bit], sample) > threshold)
            result["bits_read"] += 1
            if got != expect:
                result["bit_errors"] += 1
                result["misses"].append(
                    f"word {read['address']} bit {bit} read {got} at {sample:.4e} s, expected {expect}")
                continue
            # A bit that dips and returns within the sense window is timed on its last crossing.
            if read["timed"]:
                crossing = last_crossing(time, outputs[bit], threshold, edge, sample)
                if crossing is not None and (access is None or crossing - edge > access):
                    access = crossing - edge
    result["access_ns"] = None if access is None else access * 1e9
    return result


def main(argv):
    if len(argv) not in (2, 5):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    bench = argv[1]
    try:
        if len(argv) == 5:
            data_path, schedule_path, vdd = argv[2], argv[3], float(argv[4])
        else:
            run = os.environ.get("SIGNOFF_DIR")
            supply = os.environ.get("SIGNOFF_VDD")
            if not run or not supply:
                raise CheckError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
            data_path = pathlib.Path(run) / f"{bench}.data"
            schedule_path = pathlib.Path("bench") / f"{bench}.schedule.json"
            vdd = float(supply)
        schedule_file = pathlib.Path(schedule_path)
        if not schedule_file.is_file():
            raise CheckError(f"{schedule_file}: no such schedule")
        schedule = json.loads(schedule_file.read_text())
        if not schedule.get("reads"):
            raise CheckError(f"{schedule_file}: no reads to score")
        result = score(read_data(data_path), schedule, vdd)
    except (CheckError, ValueError, KeyError) as error:
        print(f"rfcheck: {error}", file=sys.stderr)
        return 1

    for miss in result["misses"]:
        print(f"miss: {miss}")
    print(f"bit_errors = {result['bit_errors'] + result['protocol_errors']}")
    print(f"bits_read = {result['bits_read']}")
    if any(read["timed"] for read in schedule["reads"]):
        if result["access_ns"] is None:
            print("rfcheck: no timed bit changed, so no access time", file=sys.stderr)
            return 1
        print(f"access_ns = {result['access_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
