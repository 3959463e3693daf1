"""Figures computed from the detector benches' output.

Run by signoff after a bench, in the project's root, with SIGNOFF_DIR naming
the run folder:

    python3 -m eripa.measure transfer
    python3 -m eripa.measure supply

Each prints "name = value" lines and exits non-zero when an input is missing
or cannot be read.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

AMPLITUDES_MV = (30, 84, 138, 192, 246, 300)
FULL_SCALE_MV = 300.0
GRID_S = 1e-9
SUPPLY_PERIOD_S = 1e-6
SUPPLY_PERIODS = 3

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    pass


# READING
def read_figures(text, prefix):
    """Values of every "name = number" line whose name starts with prefix."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or not match.group(1).startswith(prefix):
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"unreadable value in line: {line.strip()}")
        if not math.isfinite(number):
            raise MeasureError(f"value is not finite in line: {line.strip()}")
        if name in figures:
            raise MeasureError(f"{name} is printed twice")
        figures[name] = number
    return figures


def read_waveform(path):
    """Time and value columns written by ngspice's wrdata."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing waveform {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"unreadable waveform {path}: {error}")
    if data.shape[0] < 2 or data.shape[1] < 2:
        raise MeasureError(f"waveform {path} has no data")
    time, value = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data[:, :2])) or np.any(np.diff(time) < 0):
        raise MeasureError(f"waveform {path} is not a time series")
    return time, value


# TRANSFER
def transfer(points):
    """Accuracy, best-fit error and gain from {amplitude_mv: out_mv}.

    accuracy_pct is the largest |out - A| and error_pct the largest deviation
    from the least-squares line, both in % of the 300 mV output.
    """
    missing = [a for a in AMPLITUDES_MV if a not in points]
    extra = [a for a in points if a not in AMPLITUDES_MV]
    if missing or extra:
        raise MeasureError(f"amplitudes missing {missing} or unexpected {extra}")
    amplitude = np.array(AMPLITUDES_MV, dtype=float)
    out = np.array([points[a] for a in AMPLITUDES_MV], dtype=float)
    if out[-1] <= 0:
        raise MeasureError("the 300 mV output is not positive")

    gain, offset = np.polyfit(amplitude, out, 1)
    accuracy = 100 * np.max(np.abs(out - amplitude)) / FULL_SCALE_MV
    error = 100 * np.max(np.abs(out - (gain * amplitude + offset))) / out[-1]
    return {"accuracy_pct": accuracy, "error_pct": error, "gain": gain,
            "offset_mv": offset}


def transfer_from_log(text):
    figures = read_figures(text, "out_mv_")
    points = {}
    for name, value in figures.items():
        amplitude = name[len("out_mv_"):]
        if not amplitude.isdigit():
            raise MeasureError(f"unexpected figure {name}")
        points[int(amplitude)] = value
    return transfer(points)


# SUPPLY
def disturbance(reference, disturbed, start, mean_out=None):
    """Peak-to-peak of (disturbed - reference) on a 1 ns grid, in % of the mean out.

    Both are (time, value) pairs. The window covers three supply periods from start.
    """
    stop = start + SUPPLY_PERIODS * SUPPLY_PERIOD_S
    for time, _ in (reference, disturbed):
        if time[0] > start or time[-1] < stop - GRID_S / 2:
            raise MeasureError("a waveform does not cover the window")
    grid = np.arange(start, stop + GRID_S / 2, GRID_S)
    ref = np.interp(grid, *reference)
    difference = np.interp(grid, *disturbed) - ref
    if mean_out is None:
        mean_out = float(np.mean(ref))
    if mean_out <= 0:
        raise MeasureError("the mean output is not positive")
    return 100 * (np.max(difference) - np.min(difference)) / mean_out


def supply_from_dir(folder, text):
    """Worst disturbance over the delayed runs that the supply bench wrote."""
    figures = read_figures(text, "supply_wave_start_us")
    figures.update(read_figures(text, "supply_runs"))
    if "supply_wave_start_us" not in figures:
        raise MeasureError("run.log gives no supply_wave_start_us")
    if "supply_runs" not in figures:
        raise MeasureError("run.log gives no supply_runs")
    start = figures["supply_wave_start_us"] * 1e-6
    folder = Path(folder)
    reference = read_waveform(folder / "supply_ref.txt")
    runs = sorted(folder.glob("supply_d*ns.txt"))
    if len(runs) != int(figures["supply_runs"]):
        raise MeasureError(f"{len(runs)} delayed runs in {folder}, the bench made {figures['supply_runs']:g}")
    worst, worst_delay = -1.0, None
    for path in runs:
        delay_ns = float(path.stem[len("supply_d"):-len("ns")])
        value = disturbance(reference, read_waveform(path), start + delay_ns * 1e-9)
        if value > worst:
            worst, worst_delay = value, delay_ns
    return {"disturbance_pct": worst, "disturbance_worst_delay_ns": worst_delay,
            "disturbance_runs": len(runs)}


# COMMAND
def main(argv):
    if len(argv) != 2 or argv[1] not in ("transfer", "supply"):
        print("usage: python3 -m eripa.measure transfer|supply", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    log = Path(folder) / "run.log"
    try:
        if not log.is_file():
            raise MeasureError(f"missing {log}")
        text = log.read_text(errors="replace")
        if argv[1] == "transfer":
            figures = transfer_from_log(text)
        else:
            figures = supply_from_dir(folder, text)
    except MeasureError as error:
        print(f"measure {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
