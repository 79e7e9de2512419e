#!/usr/bin/env python3
# ============================================================================
# plot_lane.py  summer eye and detector trace of a lane run
# ============================================================================
# Usage: plot_lane.py LANE_RUN_FOLDER CORNER OUTPUT.png [RUNS.csv]
# Run with /usr/bin/python3, which has Matplotlib. The folder is the lane/
# folder that a lane run leaves (spec/lane/<corner>/lane).

import os
import pathlib
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from model import COMPARED_BITS, FIRST_BIT_S, SETTLE_BITS, UI  # noqa: E402
from plot_runs import PlotError, record, run_name, save_png  # noqa: E402

COLUMNS = ("time", "vxlanesum_p", "vxlanesum_n", "vxlaneup", "vxlanedn")


def eye_latency(folder):
    tool = pathlib.Path(os.environ.get("DATCOR_BIN", "build/model")) / "eye"
    if not tool.is_file():
        raise PlotError(f"{tool} is missing, run make build")
    window = (FIRST_BIT_S + SETTLE_BITS * UI, FIRST_BIT_S + (SETTLE_BITS + COMPARED_BITS) * UI)
    result = subprocess.run([str(tool), "--wave", str(folder / "lane_wave"), "--pos", "v(xlane.sum_p)",
                             "--neg", "v(xlane.sum_n)", "--ui", repr(UI), "--bits", str(folder / "sent_bits"),
                             "--first-bit", repr(FIRST_BIT_S), "--from", repr(window[0]),
                             "--to", repr(window[1])], capture_output=True, text=True)
    if result.returncode != 0:
        raise PlotError(f"eye failed on {folder}: {result.stderr.strip()}")
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    for name in ("latency_ui", "eye_width_ui", "eye_height_mv"):
        if name not in figures:
            raise PlotError(f"eye printed no {name} for {folder}")
    return {name: float(value) for name, value in figures.items()}


def read_wave(folder):
    wave = np.genfromtxt(folder / "lane_wave", names=True)
    missing = [name for name in COLUMNS if name not in (wave.dtype.names or ())]
    if missing:
        raise PlotError(f"{folder / 'lane_wave'} holds no {', '.join(missing)}")
    if wave.size < 2 or np.isnan(wave["time"]).any():
        raise PlotError(f"{folder / 'lane_wave'} is empty or garbled")
    return wave


def draw(folder, corner, output):
    for name in ("lane_wave", "sent_bits"):
        if not (folder / name).is_file():
            raise PlotError(f"lane run folder {folder} has no {name}")
    eye_figures = eye_latency(folder)
    latency = eye_figures["latency_ui"]
    wave = read_wave(folder)
    time = wave["time"]
    summer = (wave["vxlanesum_p"] - wave["vxlanesum_n"]) * 1e3
    net = wave["vxlaneup"] - wave["vxlanedn"]

    figure, (eye, trace) = plt.subplots(2, 1, figsize=(7, 5), gridspec_kw={"height_ratios": [3, 1]})

    # eye over the compared bits, two UI wide
    start = FIRST_BIT_S + (SETTLE_BITS + latency - 1.0) * UI
    for bit in range(0, COMPARED_BITS - 1):
        begin = start + bit * UI
        keep = (time >= begin) & (time <= begin + 2 * UI)
        eye.plot((time[keep] - begin) / UI, summer[keep], color="tab:blue", linewidth=0.5, alpha=0.6)
    eye.set_xlim(0, 2)
    eye.set_xlabel("Time (UI)")
    eye.set_ylabel("Summer output (mV, differential)")
    eye.set_title(f"Transistor lane summer eye at {corner}, {COMPARED_BITS} compared bits: "
                  f"{eye_figures['eye_width_ui']:.2f} UI, {eye_figures['eye_height_mv']:.0f} mV")
    eye.grid(True, alpha=0.3)

    # detector output over the whole run
    trace.plot(time * 1e9, net / 1.8, color="tab:red", linewidth=0.6)
    trace.axvspan((FIRST_BIT_S + (SETTLE_BITS + latency) * UI) * 1e9,
                  (FIRST_BIT_S + (SETTLE_BITS + COMPARED_BITS + latency) * UI) * 1e9,
                  color="tab:green", alpha=0.1)
    trace.set_xlabel("Time (ns)")
    trace.set_ylabel("up - dn")
    trace.set_title("Detector output, compared bits shaded", fontsize=9)
    trace.set_yticks([-1, 0, 1])
    trace.grid(True, alpha=0.3)

    figure.tight_layout()
    save_png(figure, output, 72)
    plt.close(figure)
    return eye_figures


def main(argv):
    if len(argv) not in (4, 5):
        print("usage: plot_lane.py LANE_RUN_FOLDER CORNER OUTPUT.png [RUNS.csv]", file=sys.stderr)
        return 2
    folder, corner, output = pathlib.Path(argv[1]), argv[2], argv[3]
    try:
        if not folder.is_dir():
            raise PlotError(f"lane run folder {folder} is missing")
        figures = draw(folder, corner, output)
        if len(argv) == 5:
            caption = (f"Summer eye and detector output of the transistor lane at {corner} "
                       f"(schematic with the extracted dual-path core), {SETTLE_BITS} settling and "
                       f"{COMPARED_BITS} compared bits, eye {figures['eye_width_ui']:.2f} UI by "
                       f"{figures['eye_height_mv']:.0f} mV")
            record(argv[4], pathlib.Path(output).name, "extracted", corner, run_name(folder), caption)
    except PlotError as error:
        print(f"plot_lane.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
