#!/usr/bin/env python3
"""Collect the figures.json that model/model_bench.py leaves in each run folder into one CSV."""

import argparse
import csv
import json
import pathlib
import sys

COLUMNS = ["corner", "temp_c", "vdd_v", "model_access_fast_ns", "model_access_lp_ns", "leakage_standby_ua",
           "leakage_idle_ua", "read_energy_fast_pj", "read_energy_lp_pj", "write_energy_pj"]


class RecordError(Exception):
    pass


def collect(roots):
    rows = []
    for root in roots:
        root = pathlib.Path(root)
        if not root.is_dir():
            raise RecordError(f"{root}: no such run folder")
        for path in sorted(root.rglob("figures.json")):
            record = json.loads(path.read_text())
            figures = record.get("figures", {})
            row = {"corner": record.get("corner"), "temp_c": record.get("temp_c"), "vdd_v": record.get("vdd_v")}
            for name in COLUMNS[3:]:
                if name not in figures:
                    raise RecordError(f"{path}: no {name}")
                row[name] = round(figures[name], 4)
            if None in row.values():
                raise RecordError(f"{path}: corner, temperature or supply missing")
            rows.append(row)
    return sorted(rows, key=lambda row: (row["vdd_v"], row["temp_c"]))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("roots", nargs="+")
    parser.add_argument("--count", type=int, required=True, help="runs expected")
    parser.add_argument("--csv", required=True)
    arguments = parser.parse_args(argv[1:])
    try:
        rows = collect(arguments.roots)
        if len(rows) != arguments.count:
            raise RecordError(f"found {len(rows)} runs with figures, expected {arguments.count}")
    except (RecordError, json.JSONDecodeError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    with open(arguments.csv, "w", newline="") as output:
        writer = csv.DictWriter(output, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow(row)
    for row in rows:
        print(", ".join(f"{name} {row[name]}" for name in COLUMNS))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
