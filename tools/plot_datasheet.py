#!/usr/bin/env python3
"""Draw the datasheet's curves from named runs.

usage: plot_datasheet.py reads RUN_FOLDER PNG     transistor reads of the model bench
       plot_datasheet.py offset RUN_FOLDER PNG    sa_offset samples of one corner
       plot_datasheet.py access RUN_FOLDER PNG    model bench runs at every corner, model and transistors
       plot_datasheet.py standby CSV PNG          standby current against temperature, from the model
"""

import csv
import json
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import rfcheck  # noqa: E402

SIZE = (7.0, 4.2)
DPI = 110


class PlotError(Exception):
    pass


def figure_lines(text, name):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    return [float(value) for value in found]


def plot_reads(folder, png):
    folder = pathlib.Path(folder)
    data = rfcheck.read_data(folder / "model_read.data")
    schedule = json.loads((ROOT / "bench" / "model_read.schedule.json").read_text())
    timed = [read for read in schedule["reads"] if read["timed"]]
    if len(timed) != 4:
        raise PlotError(f"expected four timed reads in the schedule, found {len(timed)}")

    time = data["time"]
    traces = [("xdut.rbl0", "RBL0"), ("vref", "VREF"), ("xdut.xcol0.xsa_output", "amplifier output"),
              ("q0", "Q0")]
    figure, axes = plt.subplots(2, 2, figsize=SIZE, sharey=True)
    for axis, read in zip(axes.flat, timed):
        edge = read["edge"]
        half = read["period"] / 2
        span = (edge - half, edge + 5 * half if read["mode"] == "fast" else edge + 3 * half)
        window = [index for index, value in enumerate(time) if span[0] <= value <= span[1]]
        if not window:
            raise PlotError(f"no data between {span[0]:.3e} and {span[1]:.3e} s")
        for node, label in traces:
            values = rfcheck.column(data, node)
            axis.plot([(time[i] - edge) * 1e9 for i in window], [values[i] for i in window],
                      label=label, linewidth=1)
        stored = (read["expect"] >> 0) & 1
        mode = "fast" if read["mode"] == "fast" else "low power"
        axis.set_title(f"{mode}, stored {stored}", fontsize=9)
        axis.set_xlabel("time from CLK edge (ns)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("V", fontsize=8)
    axes[1][0].set_ylabel("V", fontsize=8)
    axes[0][0].legend(fontsize=6, loc="lower left")
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)


def plot_offset(folder, png):
    folder = pathlib.Path(folder)
    samples = sorted(folder.glob("*_sample_*/run.log"))
    if not samples:
        raise PlotError(f"{folder}: no sample runs")
    fast, low_power = [], []
    for log in samples:
        text = log.read_text()
        values = figure_lines(text, "offset_fast_mv"), figure_lines(text, "offset_lp_mv")
        if len(values[0]) != 1 or len(values[1]) != 1:
            raise PlotError(f"{log}: no single offset_fast_mv and offset_lp_mv")
        fast.append(values[0][0])
        low_power.append(values[1][0])

    figure, axis = plt.subplots(figsize=SIZE)
    bins = [edge - 45 for edge in range(0, 91, 5)]
    axis.hist([fast, low_power], bins=bins, label=["fast tail", "low-power tail"])
    for limit in (-45, 45):
        axis.axvline(limit, color="black", linestyle="--", linewidth=1)
    axis.set_title(f"rf_sense on its schematic, {len(samples)} mismatch samples", fontsize=9)
    axis.set_xlabel("input offset (mV)")
    axis.set_ylabel(f"samples of {len(samples)}")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)


def read_rows(path, needed):
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise PlotError(f"{path}: no rows")
    missing = [name for name in needed if name not in rows[0]]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    return rows


CORNERS = ["tt", "ss_cold", "sf_cold", "ff_hot", "fs_hot"]


def plot_access(folder, png):
    found = {}
    for path in pathlib.Path(folder).rglob("figures.json"):
        record = json.loads(path.read_text())
        found[record["corner"]] = record["figures"]
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise PlotError(f"{folder}: no model run at {', '.join(missing)}")
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    places = range(len(CORNERS))
    for axis, mode, limit in ((axes[0], "fast", 12), (axes[1], "lp", 80)):
        for offset, source, label in ((-0.2, "transistor", "transistors"), (0.2, "model", "model")):
            axis.bar([p + offset for p in places], [found[c][f"{source}_access_{mode}_ns"] for c in CORNERS],
                     width=0.4, label=label)
        axis.axhline(limit, color="black", linestyle="--", linewidth=1)
        axis.set_xticks(list(places))
        axis.set_xticklabels(CORNERS, fontsize=7, rotation=30)
        axis.set_title("fast mode" if mode == "fast" else "low-power mode", fontsize=9)
        axis.set_ylabel("access (ns)", fontsize=8)
        axis.set_ylim(0, limit * 1.1)
        axis.grid(alpha=0.3, axis="y")
    axes[0].legend(fontsize=7, loc="lower right")
    figure.suptitle("two reads in each mode, whole macro on the extracted column", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)


def plot_standby(path, png):
    rows = read_rows(path, ["corner", "temp_c", "vdd_v", "leakage_standby_ua"])
    curves = {}
    for row in rows:
        curves.setdefault((row["corner"], float(row["vdd_v"])), set()).add(
            (float(row["temp_c"]), float(row["leakage_standby_ua"])))
    figure, axis = plt.subplots(figsize=SIZE)
    for (corner, vdd), points in sorted(curves.items()):
        if len(points) < 2:
            continue
        points = sorted(points)
        axis.plot([p[0] for p in points], [p[1] for p in points], marker="o", label=f"{corner.split('_')[0]} process, {vdd:.2f} V")
    axis.axhline(2.0, color="black", linestyle="--", linewidth=1)
    axis.set_yscale("log")
    axis.set_title("standby current of the model", fontsize=9)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("standby current (uA)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)


PLOTS = {"reads": plot_reads, "offset": plot_offset, "access": plot_access, "standby": plot_standby}


def main(argv):
    if len(argv) != 4 or argv[1] not in PLOTS:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        PLOTS[argv[1]](argv[2], argv[3])
    except (PlotError, rfcheck.CheckError, OSError, ValueError, KeyError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
