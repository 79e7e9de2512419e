#!/usr/bin/env python3
# ============================================================================
# plot_model.py  model bathtub, margin scan, training and tolerance plots
# ============================================================================
# Usage: plot_model.py MODEL_SS MODEL_TT RUN_FOLDER DOC_FOLDER RUNS.csv [--draw-only]
# MODEL_SS and MODEL_TT are model bench folders holding params.json. Run with
# /usr/bin/python3, which has Matplotlib.

import argparse
import json
import math
import os
import pathlib
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from model import RJ_UI_RMS, SEED, SJ_HZ, SJ_UIPP, STEP_BITS  # noqa: E402
from plot_runs import PlotError, commit_of, record, save_png  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
TOLERANCE_HZ  = (1e5, 3e5, 1e6, 3e6, 1e7, 3e7, 1e8)
TRACE_BITS    = 60000
OFFSET_STEP   = 1.0 / 32
STATE_NAMES   = ("start", "band", "frequency", "phase", "check", "locked", "wait")
JITTER        = [("sj", f"{SJ_UIPP},{SJ_HZ:g}"), ("rj", RJ_UI_RMS), ("seed", SEED)]

# ceiling of datcor_model's tolerance search
TOLERANCE_CAP = 8.0


def tolerance_name(frequency):
    return f"tolerance_ss_{frequency:.0e}.txt".replace("+", "")


def plans(model_ss, model_tt):
    ss = str(model_ss / "params.json")
    tt = str(model_tt / "params.json")
    runs = {
        "bathtub_ss.txt": [("params", ss), ("mode", "bathtub"), ("scan", "margin"), ("step-bits", STEP_BITS),
                           ("offset-step", OFFSET_STEP)] + JITTER,
        "eye_ss.txt": [("params", ss), ("mode", "eye"), ("seed", SEED)],
        "trace_tt.txt": [("params", tt), ("mode", "track"), ("bits", TRACE_BITS), ("trace", "trace_tt.csv")]
                        + JITTER,
    }
    for frequency in TOLERANCE_HZ:
        runs[tolerance_name(frequency)] = [("params", ss), ("mode", "tolerance"), ("step-bits", STEP_BITS),
                                           ("sj", f"{SJ_UIPP},{frequency:g}"), ("rj", RJ_UI_RMS),
                                           ("seed", SEED)]
    return runs


def described_commit():
    """Commit of this checkout, marked when the model's or the logic's
    sources differ from it."""
    commit = commit_of(ROOT)
    if not commit:
        return "an unknown commit"
    changed = subprocess.run(["git", "-C", str(ROOT), "diff", "--quiet", "HEAD", "--", "model", "rtl"])
    return commit if changed.returncode == 0 else f"{commit} with uncommitted changes"


def run_commit(folder):
    path = folder / "commands.txt"
    lines = path.read_text().splitlines() if path.is_file() else []
    if not lines or not lines[0].startswith("commit = "):
        raise PlotError(f"{path} is missing or names no commit, run without --draw-only")
    return lines[0].split(" = ", 1)[1]


def hertz(frequency):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if frequency >= scale:
            return f"{frequency / scale:g} {unit}"
    return f"{frequency:g} Hz"


def run_all(model_ss, model_tt, folder):
    tool = pathlib.Path(os.environ.get("DATCOR_BIN", ROOT / "build" / "model")) / "datcor_model"
    if not tool.is_file():
        raise PlotError(f"{tool} is missing, run make build")
    folder.mkdir(parents=True, exist_ok=True)
    commit = described_commit()
    for name, arguments in plans(model_ss, model_tt).items():
        command = [str(tool)] + [item for key, value in arguments for item in (f"--{key}", str(value))]
        print(f"plot_model.py: {name}", flush=True)
        with (folder / name).open("w") as output:
            result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.PIPE, text=True)
        if result.returncode != 0:
            raise PlotError(f"datcor_model failed ({result.returncode}) for {name}: {result.stderr.strip()}")
    (folder / "commands.txt").write_text(
        f"commit = {commit}\n" + "".join(f"{name}: {' '.join(f'--{key} {value}' for key, value in arguments)}\n"
                for name, arguments in plans(model_ss, model_tt).items()))


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def read_params(folder):
    try:
        params = json.loads((folder / "params.json").read_text())
    except (OSError, ValueError) as error:
        raise PlotError(f"cannot read {folder / 'params.json'}: {error}") from None
    if not isinstance(params, dict):
        raise PlotError(f"{folder / 'params.json'} is not a parameter object")
    return params


def read_output(path):
    """Figures and step rows of one datcor_model output."""
    if not path.is_file():
        raise PlotError(f"{path} is missing, run without --draw-only")
    figures, steps = {}, {}
    for line in path.read_text().splitlines():
        if " = " not in line:
            raise PlotError(f"{path}: unparsed line {line!r}")
        name, value = line.split(" = ", 1)
        try:
            numbers = [float(item) for item in value.split(",")]
        except ValueError:
            raise PlotError(f"{path}: {name} is not a number: {value!r}") from None
        if name.endswith("_step"):
            steps.setdefault(name, []).append(numbers)
        elif len(numbers) == 1:
            figures[name] = numbers[0]
        else:
            raise PlotError(f"{path}: {name} holds {len(numbers)} values")
    return figures, steps


def need(figures, names, path):
    missing = [name for name in names if name not in figures]
    if missing:
        raise PlotError(f"{path} holds no {', '.join(missing)}")


def read_bathtub(path):
    figures, steps = read_output(path)
    need(figures, ["bathtub_open_low_ui", "bathtub_open_high_ui", "step_bits"], path)
    rows = steps.get("bathtub_step", [])
    if not rows or any(len(row) != 4 for row in rows):
        raise PlotError(f"{path} holds no bathtub steps of offset, errors, bits and lock")
    table = np.array(rows)
    if not np.all(np.diff(table[:, 0]) > 0) or table[0, 0] >= 0 or table[-1, 0] <= 0:
        raise PlotError(f"{path}: bathtub offsets do not run across the centre in order")
    if np.any(table[:, 2] <= 0):
        raise PlotError(f"{path}: a bathtub step compared no bits")
    monitor = np.array(steps.get("monitor_step", []))
    return figures, table, monitor


def read_trace(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing, run without --draw-only")
    with path.open() as trace:
        header = trace.readline().strip().split(",")
    if header != ["time_us", "band", "fine", "integ", "state", "lock"]:
        raise PlotError(f"{path} does not have the trace columns")
    if len(path.read_text().split()) < 3:
        raise PlotError(f"{path} holds fewer than two trace rows")
    try:
        table = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path} is garbled: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 6:
        raise PlotError(f"{path} is empty or garbled")
    return {name: table[:, index] for index, name in enumerate(header)}


def lock_time_us(trace):
    locked = np.flatnonzero(trace["lock"] > 0)
    if locked.size == 0:
        raise PlotError("the trace never locks")
    return trace["time_us"][locked[0]]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def finish(figure, path):
    figure.tight_layout()
    save_png(figure, path, 72)
    plt.close(figure)
    print(f"wrote {path}")


def draw_bathtub(figures, table, path):
    offset, errors, bits = table[:, 0], table[:, 1], table[:, 2]
    clean = errors == 0
    ratio = np.where(clean, 1.0 / bits, errors / bits)

    figure, axes = plt.subplots(figsize=(7, 4.2))
    axes.semilogy(offset, ratio, color="tab:blue", linewidth=1)
    axes.semilogy(offset[~clean], ratio[~clean], "o", color="tab:blue", markersize=4, label="errors counted")
    if clean.any():
        axes.semilogy(offset[clean], ratio[clean], "v", color="tab:green", markersize=5,
                      label=f"no errors in {bits[clean].min():.0f} bits")
    axes.axvspan(figures["bathtub_open_low_ui"], figures["bathtub_open_high_ui"], color="tab:green", alpha=0.1)
    axes.set_xlim(offset[0], offset[-1])
    axes.set_ylim(0.3 / bits.max(), 1.5)
    axes.set_xlabel("Data sampler offset from the locked phase (UI, positive is later)")
    axes.set_ylabel("Error ratio")
    width = figures["bathtub_open_high_ui"] - figures["bathtub_open_low_ui"]
    axes.set_title(f"Model bathtub at ss: open from {figures['bathtub_open_low_ui']:+.3f} to "
                   f"{figures['bathtub_open_high_ui']:+.3f} UI ({width:.2f} UI)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper center", fontsize=8)
    finish(figure, path)
    return width


def draw_margin(params, monitor, eye_height_mv, path):
    thresholds = params.get("monitor", {})
    rising = np.array(thresholds.get("rising_v", [])) * 1e3
    falling = np.array(thresholds.get("falling_v", [])) * 1e3
    if rising.size != 64 or falling.size != 64:
        raise PlotError("params.json holds no 64 monitor thresholds, measure them with SCAN=margin")
    if monitor.shape != (64, 2) or not np.array_equal(monitor[:, 0], np.arange(64)):
        raise PlotError("the bathtub run holds no monitor count for every code")
    codes = np.arange(64)
    counts = monitor[:, 1]
    open_codes = codes[counts == 0]

    figure, axes = plt.subplots(figsize=(7, 4.2))
    axes.plot(codes, rising, color="tab:blue", linewidth=1.2, label="rising threshold")
    axes.plot(codes, falling, color="tab:cyan", linewidth=1.2, label="falling threshold")
    for level in (eye_height_mv / 2, -eye_height_mv / 2):
        axes.axhline(level, color="tab:red", linestyle="--", linewidth=1)
    axes.annotate(f"model summer eye, {eye_height_mv:.0f} mV inner height", (1, eye_height_mv / 2),
                  xytext=(0, -12), textcoords="offset points", color="tab:red", fontsize=8)
    for code in open_codes:
        axes.axvspan(code - 0.5, code + 0.5, color="tab:green", alpha=0.08, linewidth=0)
    axes.set_xlim(-0.5, 63.5)
    axes.set_xlabel("Monitor code")
    axes.set_ylabel("Monitor threshold (mV, differential)")
    hits = axes.twinx()
    hits.step(codes, counts, where="mid", color="tab:orange", linewidth=1, label="disagreements with d0")
    hits.set_ylim(0, max(10, counts.max() * 1.2))
    hits.set_ylabel("Disagreements with d0 per code")
    lines = axes.get_legend_handles_labels()
    more = hits.get_legend_handles_labels()
    axes.legend(lines[0] + more[0], lines[1] + more[1], loc="lower right", fontsize=8)
    axes.set_title(f"Model margin scan at ss: {open_codes.size} of 64 codes open (shaded)")
    axes.grid(True, alpha=0.3)
    finish(figure, path)
    return open_codes


def draw_training(trace, path):
    time = trace["time_us"]
    locked_us = lock_time_us(trace)
    figure, panels = plt.subplots(4, 1, figsize=(7, 6), sharex=True,
                                  gridspec_kw={"height_ratios": [1, 1, 1, 1.2]})
    for axes, name in zip(panels, ("band", "fine", "integ")):
        axes.step(time, trace[name], where="post", color="tab:blue", linewidth=1)
        axes.set_ylabel(f"{name} (code)")
        axes.set_ylim(trace[name].min() - 4, trace[name].max() + 4)
        axes.grid(True, alpha=0.3)
    known = trace["state"] >= 0
    panels[3].step(time[known], trace["state"][known], where="post", color="tab:purple", linewidth=1)
    panels[3].set_yticks(range(len(STATE_NAMES) - 1))
    panels[3].set_yticklabels(STATE_NAMES[:-1], fontsize=8)
    panels[3].set_ylabel("state")
    panels[3].grid(True, alpha=0.3)
    panels[3].set_xlabel("Time (us)")
    for axes in panels:
        axes.axvline(locked_us, color="tab:green", linestyle="--", linewidth=1)
    panels[0].set_title(f"Model training at tt: locked at {locked_us:.1f} us")
    panels[3].set_xlim(0, time[-1])
    finish(figure, path)
    return locked_us


def draw_tolerance(results, path):
    frequency = np.array([row[0] for row in results])
    passed = np.array([row[1] for row in results])
    capped = passed >= TOLERANCE_CAP

    figure, axes = plt.subplots(figsize=(7, 4.2))
    axes.loglog(frequency, passed, color="tab:blue", linewidth=1)
    axes.loglog(frequency[~capped], passed[~capped], "o", color="tab:blue", markersize=5, label="largest pass")
    if capped.any():
        axes.loglog(frequency[capped], passed[capped], "^", color="tab:blue", markersize=6,
                    label=f"passes the search's {TOLERANCE_CAP:g} UIpp ceiling")
    axes.loglog([SJ_HZ], [0.5], "s", color="tab:red", markersize=6, label="0.5 UIpp at 1 MHz (requirement)")
    axes.set_xlabel("Sinusoidal jitter frequency (Hz)")
    axes.set_ylabel("Jitter tolerance (UIpp)")
    axes.set_title(f"Model jitter tolerance at ss, {STEP_BITS:.0e} bits a step with {RJ_UI_RMS} UI rms RJ"
                   .replace("e+0", "e"))
    axes.grid(True, which="both", alpha=0.3)
    ticks = [0.25, 0.5, 1, 2, 4, 8]
    axes.set_yticks(ticks)
    axes.set_yticklabels([f"{tick:g}" for tick in ticks])
    axes.set_ylim(0.2, 12)
    axes.legend(loc="upper right", fontsize=8)
    finish(figure, path)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def draw_all(model_ss, model_tt, folder, doc, runs_csv):
    params = read_params(model_ss)

    code = run_commit(folder)
    source_ss = f"{model_ss / 'params.json'} at {commit_of(model_ss) or 'an unknown commit'}"
    source_tt = f"{model_tt / 'params.json'} at {commit_of(model_tt) or 'an unknown commit'}"
    where = f"datcor_model at {code} in {folder}"

    figures, table, monitor = read_bathtub(folder / "bathtub_ss.txt")
    width = draw_bathtub(figures, table, doc / "model_bathtub_ss.png")
    record(runs_csv, "model_bathtub_ss.png", "model", "ss", f"{source_ss}, {where}",
           f"Model error ratio against the data samplers' phase offset from the locked position at ss, "
           f"{figures['step_bits']:.0f} bits a step with {SJ_UIPP} UIpp sinusoidal jitter at {hertz(SJ_HZ)} and "
           f"{RJ_UI_RMS} UI rms random jitter, open {width:.2f} UI. Offset data samples also vote in the detector, so past "
           f"the edges the loop can slip and the ratio can exceed 0.5")

    eye, _ = read_output(folder / "eye_ss.txt")
    need(eye, ["eye_height_mv"], folder / "eye_ss.txt")
    open_codes = draw_margin(params, monitor, eye["eye_height_mv"], doc / "model_margin_ss.png")
    record(runs_csv, "model_margin_ss.png", "model", "ss", f"{source_ss}, {where}",
           f"Model monitor thresholds and the logic's count of disagreements with d0 at each code at ss, "
           f"{open_codes.size} of 64 codes open, with the inner height of the model's summer eye")

    trace = read_trace(folder / "trace_tt.csv")
    locked_us = draw_training(trace, doc / "model_training_tt.png")
    record(runs_csv, "model_training_tt.png", "model", "tt", f"{source_tt}, {where}",
           f"Model training at tt from reset to lock at {locked_us:.1f} us, then {TRACE_BITS} tracked bits with "
           f"{SJ_UIPP} UIpp sinusoidal jitter at {hertz(SJ_HZ)}. The state "
           f"is read every 64 reference cycles, so the short check state may not show")

    results = []
    for frequency in TOLERANCE_HZ:
        path = folder / tolerance_name(frequency)
        tolerance, _ = read_output(path)
        need(tolerance, ["jitter_tolerance_uipp", "sj_hz"], path)
        if not math.isclose(tolerance["sj_hz"], frequency, rel_tol=1e-6):
            raise PlotError(f"{path} was run at {tolerance['sj_hz']:g} Hz, not {frequency:g} Hz")
        results.append((frequency, tolerance["jitter_tolerance_uipp"]))
    draw_tolerance(results, doc / "model_jitter_tolerance_ss.png")
    record(runs_csv, "model_jitter_tolerance_ss.png", "model", "ss", f"{source_ss}, {where}",
           f"Model jitter tolerance against sinusoidal jitter frequency at ss, {STEP_BITS} bits a step with "
           f"{RJ_UI_RMS} UI rms random jitter, {len(TOLERANCE_HZ)} frequencies from {hertz(TOLERANCE_HZ[0])} to "
           f"{hertz(TOLERANCE_HZ[-1])}, a pass at the search's {TOLERANCE_CAP:g} UIpp ceiling drawn as a triangle")


def main(argv):
    parser = argparse.ArgumentParser(prog="plot_model.py")
    parser.add_argument("model_ss", type=pathlib.Path)
    parser.add_argument("model_tt", type=pathlib.Path)
    parser.add_argument("run_folder", type=pathlib.Path)
    parser.add_argument("doc", type=pathlib.Path)
    parser.add_argument("runs_csv", type=pathlib.Path)
    parser.add_argument("--draw-only", action="store_true")
    options = parser.parse_args(argv[1:])
    try:
        for folder in (options.model_ss, options.model_tt):
            if not (folder / "params.json").is_file():
                raise PlotError(f"model run folder {folder} has no params.json")
        monitor = read_params(options.model_ss).get("monitor", {})
        if len(monitor.get("rising_v", [])) != 64 or len(monitor.get("falling_v", [])) != 64:
            raise PlotError(f"{options.model_ss / 'params.json'} holds no monitor thresholds, "
                            f"run the model bench at ss with SCAN=margin")
        if not options.draw_only:
            run_all(options.model_ss.resolve(), options.model_tt.resolve(), options.run_folder)
        draw_all(options.model_ss, options.model_tt, options.run_folder, options.doc, options.runs_csv)
    except PlotError as error:
        print(f"plot_model.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
