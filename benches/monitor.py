#!/usr/bin/env python3
# ============================================================================
# monitor.py  monitor threshold DAC at one corner
# ============================================================================

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import monitor_runs  # noqa: E402
from bench_env import BenchError, environment, print_cost  # noqa: E402

CODES = list(range(64))
MID_CODE = 32
HYSTERESIS_CODES = [0, 16, 32, 48, 63]


def main():
    folder = pathlib.Path(environment("SIGNOFF_DIR")).resolve() / "thresholds"
    records = monitor_runs.sweep(folder, environment("SIGNOFF_HEADER"),
                                 environment("SIGNOFF_NETLIST"),
                                 float(environment("SIGNOFF_VDD")), CODES, HYSTERESIS_CODES)

    # Table of every code
    lines = ["code,rising_mv,falling_mv,toggle_band_mv"]
    for record in records:
        falling = "" if record.falling is None else f"{record.falling * 1e3:.3f}"
        band = "" if record.toggle_band is None else f"{record.toggle_band * 1e3:.3f}"
        lines.append(f"{record.code},{record.rising * 1e3:.3f},{falling},{band}")
    (folder / "thresholds.csv").write_text("\n".join(lines) + "\n")

    rising = [record.rising for record in records]
    steps = [after - before for before, after in zip(rising, rising[1:])]
    report = [
        ("negative_span_mv",      -min(rising) * 1e3),
        ("positive_span_mv",      max(rising) * 1e3),
        ("nonmonotonic_steps",    sum(1 for step in steps if step <= 0)),
        ("mid_code_threshold_mv", rising[MID_CODE] * 1e3),
        ("smallest_step_mv",      min(steps) * 1e3),
        ("largest_step_mv",       max(steps) * 1e3),
    ]
    for code in HYSTERESIS_CODES:
        report.append((f"hysteresis_code{code}_mv", records[code].hysteresis * 1e3))
        report.append((f"toggle_band_code{code}_mv", records[code].toggle_band * 1e3))
    for name, value in report:
        print(f"{name} = {value:.6g}")
    print_cost()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, monitor_runs.MonitorError, OSError, ValueError, KeyError) as error:
        print(f"monitor: {error}", file=sys.stderr)
        sys.exit(1)
