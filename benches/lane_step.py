#!/usr/bin/env python3
# ============================================================================
# lane_step.py  rerun one lane deck at another largest step
# ============================================================================

import argparse
import json
import math
import os
import pathlib
import re
import shutil
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model  # noqa: E402
from bench_env import BenchError, child_cpu_s, run_ngspice  # noqa: E402

# ----------------------------------------------------------------------------
# ngspice statistics (rusage all)
# ----------------------------------------------------------------------------
STATISTICS = [
    ("time_points",        "Transient timepoints"),
    ("accepted_points",    "Accepted timepoints"),
    ("rejected_points",    "Rejected timepoints"),
    ("iterations",         "Transient iterations"),
    ("netlist_load_s",     "Netlist loading time"),
    ("netlist_expand_s",   "Subckt and Param expansion time"),
    ("netlist_parse_s",    "Netlist parsing time"),
    ("matrix_load_s",      "Transient load time"),
    ("matrix_factor_s",    "Transient factor time"),
    ("matrix_solve_s",     "Transient solve time"),
    ("transient_s",        "Transient analysis time"),
]
RUN_KEYS = ("bits", "pd_en", "first_bit_s", "stop_s", "vdd")
KINDS = ("lane", "check", "pilot")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
TRAN_LINE = re.compile(r"^tran\s+(\S+)\s+(\$&lane_stop)\s*$", re.MULTILINE)


def parse_step(text):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e-?[0-9]+)?)([fpnu]?)s?", text.strip().lower())
    if not match:
        raise BenchError(f"step {text!r} is not a time such as 20p")
    value = float(match.group(1)) * UNITS.get(match.group(2), 1.0)
    if not 0 < value < 1e-9:
        raise BenchError(f"step {text!r} lies outside 0 to 1 ns")
    return value


def read_statistics(text):
    figures = {}
    for name, label in STATISTICS:
        lines = [line for line in text.splitlines() if line.strip().startswith(label + " =")]
        if len(lines) != 1:
            raise BenchError(f"the ngspice log holds {len(lines)} lines of '{label}', not one")
        value = lines[0].split("=", 1)[1].strip()
        try:
            figures[name] = float(value)
        except ValueError:
            raise BenchError(f"'{label}' reads {value!r}, not a number")
        if not math.isfinite(figures[name]) or figures[name] < 0:
            raise BenchError(f"'{label}' reads {value!r}")
    return figures


def read_run(folder):
    path = pathlib.Path(folder) / "lane_run.json"
    if not path.exists():
        raise BenchError(f"{path} was not written")
    try:
        run = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"{path} is not JSON ({error})")
    for key in RUN_KEYS:
        value = run.get(key) if isinstance(run, dict) else None
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{path} gives no number for {key}")
    if not 0 < run["first_bit_s"] < run["stop_s"]:
        raise BenchError(f"{path} gives the first bit at {run['first_bit_s']} s and the stop at {run['stop_s']} s")
    return run


def find_init(source, given=None):
    # signoff's start-up file sets ngbehavior=hsa among others, and without it
    # the lane's operating point differs, so a rerun never goes ahead alone.
    if given:
        folders = [pathlib.Path(given)]
    else:
        folders = [folder / "spice" for folder in pathlib.Path(source).resolve().parents]
    for folder in folders:
        if (folder / ".spiceinit").is_file():
            return folder
    raise BenchError(f"no signoff start-up file (.spiceinit) in {' or '.join(str(f) for f in folders[:3])}")


def step_deck(text, step):
    found = TRAN_LINE.findall(text)
    if len(found) != 1:
        raise BenchError(f"the deck holds {len(found)} lines 'tran STEP $&lane_stop', not one")
    parse_step(step)
    return TRAN_LINE.sub(lambda match: f"tran {step} {match.group(2)}", text)


# ----------------------------------------------------------------------------
# Rerun
# ----------------------------------------------------------------------------
def rerun(source, step, target, init=None):
    run = read_run(source)
    init_folder = find_init(source, init)
    for name in ("setup.spice", "lane.spice", "sent_bits"):
        if not (source / name).exists():
            raise BenchError(f"{source / name} was not written")
    target.mkdir(parents=True, exist_ok=True)
    shutil.copy(source / "setup.spice", target / "setup.spice")
    shutil.copy(source / "sent_bits", target / "sent_bits")
    (target / "lane.spice").write_text(step_deck((source / "lane.spice").read_text(), step))

    log = target / "lane.log"
    before = child_cpu_s()
    text = run_ngspice(target, "lane.spice", log, env=dict(os.environ, SPICE_USERINIT_DIR=str(init_folder)))
    cpu_s = child_cpu_s() - before

    statistics = read_statistics(text)
    statistics["cpu_s"] = cpu_s
    return run, statistics


def figures_of(kind, target, run, centre_ui):
    sent, first_bit, stop, vdd = target / "sent_bits", run["first_bit_s"], run["stop_s"], run["vdd"]
    if kind == "check":
        check = model.check_figures(target, sent, first_bit, stop, vdd)
        return {"free_mhz": check["free_hz"] / 1e6,
                "ck0_first_rise_s": check["edges"]["ck0_first_rise_s"],
                "quadrature_error_free_ui": check["edges"]["quadrature_error_ui"],
                "duty_free_pct": check["edges"]["duty_pct"],
                "check_eye_centre_ui": check["eye"]["latency_ui"],
                "plate_swing_mvppd": check["plate"]["swing_mvppd"]}
    if kind == "pilot":
        if centre_ui is None:
            raise BenchError("a pilot run needs --centre-ui, the check run's eye centre")
        return {"pilot_start_error_ui": model.pilot_error(target, first_bit, stop, centre_ui * model.UI, vdd)}
    lane = model.lane_figures(target, sent, first_bit, stop, vdd)
    start_error = lane["start_phase"]["phase_error_ui"]
    return {"errors": lane["result"]["errors"],
            "compared_bits": lane["result"]["compared_bits"],
            "summer_eye_width_ui": lane["eye"]["eye_width_ui"],
            "summer_eye_height_mv": lane["eye"]["eye_height_mv"],
            "phase_error_ui": lane["phase"]["phase_error_ui"],
            "start_phase_error_ui": start_error,
            "energy_pj_per_bit": lane["energy"]["energy_pj_per_bit"],
            "quadrature_error_ui": lane["clocks"]["quadrature_error_ui"],
            "duty_pct": lane["clocks"]["duty_pct"],
            "up_count": lane["votes"]["up"],
            "dn_count": lane["votes"]["dn"],
            "votes_toward_centre": model.votes_toward_centre(lane["votes"], start_error),
            "plate_pulse_mvppd": lane["plate"]["swing_mvppd"]}


def main():
    parser = argparse.ArgumentParser(description="Rerun a lane, check or pilot deck at another step")
    parser.add_argument("source", type=pathlib.Path, help="run folder of the lane bench (lane, check or pilot)")
    parser.add_argument("step", help="largest time step, such as 20p")
    parser.add_argument("target", type=pathlib.Path, help="new folder for the rerun")
    parser.add_argument("--kind", choices=KINDS, help="figures to read (default: the source folder's name)")
    parser.add_argument("--centre-ui", type=float, help="check run's eye centre, for a pilot run")
    parser.add_argument("--init", help="folder of signoff's .spiceinit (default: spice/ above the source)")
    options = parser.parse_args()

    source, target = options.source.resolve(), options.target.resolve()
    kind = options.kind or source.name
    try:
        if kind not in KINDS:
            raise BenchError(f"folder {source.name} is none of {', '.join(KINDS)}; give --kind")
        if target == source:
            raise BenchError("the rerun must not overwrite its source folder")
        print(f"lane_step: start-up file from {find_init(source, options.init)}", file=sys.stderr)
        run, statistics = rerun(source, options.step, target, options.init)
        figures = figures_of(kind, target, run, options.centre_ui)
    except BenchError as error:
        print(f"lane_step: {error}", file=sys.stderr)
        return 1
    print(f"step_s = {parse_step(options.step):.6g}")
    for name, value in list(figures.items()) + list(statistics.items()):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
