#!/usr/bin/env python3
# ============================================================================
# plot_lane.py  summer eye and detector trace of a lane run
# ============================================================================
# Generates doc/lane_eye_tt.png from the folder of one lane run (the lane/
# folder that the lane stage of benches/model.py leaves under $SIGNOFF_DIR),
# with the eye's latency from the built eye tool. Run with /usr/bin/python3,
# which has Matplotlib.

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


def eye_latency(folder):
    tool = pathlib.Path(os.environ.get("DATCOR_BIN", "build/model")) / "eye"
    window = (FIRST_BIT_S + SETTLE_BITS * UI, FIRST_BIT_S + (SETTLE_BITS + COMPARED_BITS) * UI)
    result = subprocess.run([str(tool), "--wave", str(folder / "lane_wave"), "--pos", "v(xlane.sum_p)",
                             "--neg", "v(xlane.sum_n)", "--ui", repr(UI), "--bits", str(folder / "sent_bits"),
                             "--first-bit", repr(FIRST_BIT_S), "--from", repr(window[0]),
                             "--to", repr(window[1])], capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return float(figures["latency_ui"])


def main(argv):
    if len(argv) != 3:
        print("usage: plot_lane.py LANE_RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    folder, output = pathlib.Path(argv[1]), argv[2]
    latency = eye_latency(folder)
    wave = np.genfromtxt(folder / "lane_wave", names=True)
    time = wave["time"]
    summer = (wave["vxlanesum_p"] - wave["vxlanesum_n"]) * 1e3
    net = wave["vxlaneup"] - wave["vxlanedn"]

    figure, (eye, trace) = plt.subplots(2, 1, figsize=(8, 6), gridspec_kw={"height_ratios": [3, 1]})

    # eye over the compared bits, two UI wide, centred on the eye
    start = FIRST_BIT_S + (SETTLE_BITS + latency - 1.0) * UI
    for bit in range(0, COMPARED_BITS - 1):
        begin = start + bit * UI
        keep = (time >= begin) & (time <= begin + 2 * UI)
        eye.plot((time[keep] - begin) / UI, summer[keep], color="tab:blue", linewidth=0.5)
    eye.set_xlim(0, 2)
    eye.set_xlabel("time (UI)")
    eye.set_ylabel("summer output (mV, differential)")
    eye.set_title("Summer eye, compared bits, transistor lane at tt")
    eye.grid(True, alpha=0.3)

    # detector output over the whole run
    trace.plot(time * 1e9, net / 1.8, color="tab:red", linewidth=0.6)
    trace.axvspan((FIRST_BIT_S + (SETTLE_BITS + latency) * UI) * 1e9,
                  (FIRST_BIT_S + (SETTLE_BITS + COMPARED_BITS + latency) * UI) * 1e9,
                  color="tab:green", alpha=0.1)
    trace.set_xlabel("time (ns)")
    trace.set_ylabel("up - dn")
    trace.set_yticks([-1, 0, 1])
    trace.grid(True, alpha=0.3)

    figure.tight_layout()
    figure.savefig(output, dpi=64)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
