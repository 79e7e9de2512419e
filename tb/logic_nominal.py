#!/usr/bin/env python3
# ============================================================================
# logic_nominal.py  writes the logic bench's nominal parameter file
# ============================================================================
"""Usage: tb/logic_nominal.py [OUTPUT]   (default tests/cases/logic_nominal.json)"""
import json
import math
import sys
from pathlib import Path

UI = 1 / 1.5e9
DT = 5e-12
HOLD = 100


def rounded(value):
    if value == 0:
        return 0.0
    scale = 10.0 ** (6 - math.ceil(math.log10(abs(value))))
    return round(value * scale) / scale


def wave(duration, shape):
    points = round(duration / DT) + 1
    return {"dt_s": DT, "values": [rounded(shape(i * DT)) for i in range(points)]}


def rise(t, tau):
    return 0.0 if t <= 0 else 1 - math.exp(-t / tau)


# ----------------------------------------------------------------------------
# Analog lane
# ----------------------------------------------------------------------------
# Plate pulse through the preamp: 50 ps of route, a rise of 80 ps and the
# plate's decay of 330 ps, peaking at 0.5 V before the limit.
DELAY, DECAY, RISING = 50e-12, 330e-12, 80e-12
PEAK_TIME = math.log(DECAY / RISING) * DECAY * RISING / (DECAY - RISING)
PEAK = math.exp(-PEAK_TIME / DECAY) - math.exp(-PEAK_TIME / RISING)


def plate(t):
    u = t - DELAY
    return 0.0 if u <= 0 else 0.5 / PEAK * (math.exp(-u / DECAY) - math.exp(-u / RISING))


# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------
# 32 bands 2.2% apart from 600 MHz at the hold code, fine about 0.07% a code
# with some curvature, integ 0.019% a code (+-0.61%).
def ring():
    fines = list(range(0, 256, 16)) + [255]
    table = []
    for band in range(32):
        hold = 600e6 * 1.022 ** band
        table.append([rounded(hold * (1 + 7e-4 * (f - HOLD) + 2e-7 * (f - HOLD) ** 2)) for f in fines])
    codes = [min(code, 63) for code in range(0, 65, 8)]
    return {"bands": list(range(32)), "band_steps": [], "fines": fines, "freq_hz": table, "integ_codes": codes,
            "integ_ratio": [rounded(1 + 1.9e-4 * (c - 32)) for c in codes],
            "up_ratio": 1.01, "dn_ratio": 0.99}


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent / "tests/cases/logic_nominal.json")
    root = {
        "note": "Nominal values set by hand for the logic bench, not measured. Written by tb/logic_nominal.py.",
        "corner": {"name": "nominal", "process": "tt", "vdd": 1.8, "temp_c": 27},
        "ui_s": UI,
        "reference_hz": 93.75e6,
        "plate_to_preamp": wave(18 * UI, plate),
        "preamp": {"limit_v": 0.2, "offset_v": 0.003},
        "hysteresis": {"upper_v": 0.04, "lower_v": -0.04, "low_v": -0.2, "high_v": 0.2,
                       "step": wave(2 * UI, lambda t: -0.2 + 0.4 * rise(t, 60e-12))},
        "linear": {"step": wave(3 * UI, lambda t: rise(t, 53e-12))},
        "summer": {"hys_gain": 1.2, "lin_gain": 0.5, "step": wave(3 * UI, lambda t: rise(t, 70e-12))},
        "samplers": {"rising_v": {"d0": 0.005, "e0": 0.0, "d1": 0.0015, "e1": 0.0055},
                     "falling_v": {"d0": -0.001, "e0": -0.006, "d1": -0.0045, "e1": -0.0005},
                     "aperture_s": 15e-12},
        "monitor": {"rising_v": [rounded(-0.368 + 0.012 * code) for code in range(64)],
                    "falling_v": [rounded(-0.388 + 0.012 * code) for code in range(64)]},
        "clocks": {"ck90_ui": 0.505, "ck180_ui": 1.0, "ck270_ui": 1.51,
                   "quadrature_error_ui": 0.01, "duty_pct": 50.5},
        "ring": ring(),
        "bbpd": {"latency_e0_s": 1.8e-9, "latency_e1_s": 1.8e-9},
    }
    output.write_text(json.dumps(root, indent=1) + "\n")


if __name__ == "__main__":
    main()
