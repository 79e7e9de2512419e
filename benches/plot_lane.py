#!/usr/bin/env python3
# ============================================================================
# plot_lane.py  summer eye and detector trace of a lane run
# ============================================================================
# Generates doc/lane_eye_tt.png from the folder of one lane run (the lane/
# folder that benches/lane.py leaves under $SIGNOFF_DIR). Run with
# /usr/bin/python3, which has Matplotlib.

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

UI = 1.0 / 1.5e9
FIRST_BIT_S = 2e-9
SETTLE_BITS = 64
COMPARED_BITS = 127


def main(argv):
    if len(argv) != 4:
        print("usage: plot_lane.py LANE_RUN_FOLDER LATENCY_UI OUTPUT.png", file=sys.stderr)
        return 2
    folder, latency, output = pathlib.Path(argv[1]), float(argv[2]), argv[3]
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
        eye.plot((time[keep] - begin) / UI, summer[keep], color="tab:blue", linewidth=0.5, alpha=0.6)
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
    figure.savefig(output, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
