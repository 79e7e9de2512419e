#!/usr/bin/env python3
# ============================================================================
# model.py  block runs, bench model and transistor lane stage
# ============================================================================

import argparse
import concurrent.futures
import json
import math
import multiprocessing
import os
import pathlib
import re
import resource
import shlex
import subprocess
import sys
import tempfile
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
BIN = pathlib.Path(os.environ.get("DATCOR_BIN", ROOT / "build" / "model"))
sys.path.insert(0, str(ROOT / "benches"))
from bench_env import BenchError, child_cpu_s, environment, progress, run_ngspice  # noqa: E402

# ----------------------------------------------------------------------------
# Link
# ----------------------------------------------------------------------------
RATE_HZ = 1.5e9
UI = 1.0 / RATE_HZ
TARGET_HZ = RATE_HZ / 2
REFERENCE_HZ = 93.75e6
CLOCK_PERIOD = 2 * UI
DRIVER_VPPD = 0.8
DRIVER_VCM = 0.6
EDGE_S = 100e-12
WAVE_DT = UI / 128

# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------
PULSE_SCALE = 0.1
PULSE_STEP_S = 1e-9
PULSE_UI = 24

DC_SPAN_V = 0.4
LOOP_HOLD_V = 1e-3
RAMP_PEAK_V = 0.09
FLIP_PEAK_V = 0.2
FLIP_TIME_S = 147e-9
SMALL_STEP_V = 0.01
SMALL_TIME_S = 165e-9
SMALL_LAG_LIMIT_S = 100e-12
STAGES_STOP_S = 171e-9
STEP_UI = 6
LOW_HOLD = (47e-9, 50e-9)
HIGH_HOLD = (95e-9, 98e-9)
RISING_RAMP = (50e-9, 93e-9)
FALLING_RAMP = (98e-9, 141e-9)

SUMMER_STEP_S = 1e-9
SUMMER_STOP_S = 6e-9
SUMMER_FLIP_MARGIN_V = 0.03
SUMMER_LEAD_S = 0.1e-9
SUMMER_FIT_S = 1.5e-9
SUMMER_FIT_DT = 2e-12
SUMMER_COARSE_TAU_S = 2e-12
SUMMER_MAX_TAU_S = 100e-12
SUMMER_MIN_STEP_V = 0.05
SUMMER_FIT_LIMIT_PCT = 3.0
SUMMER_SCALE_RANGE = (0.8, 1.25)

# preamp output impedance, read at two frequencies with its loop held
SOURCE_LOW_HZ = 10e6
SOURCE_HIGH_HZ = 1.5e9
SOURCE_R_RANGE = (100.0, 3000.0)
SOURCE_C_RANGE = (1e-15, 300e-15)

CLOCK_DELAY_S = 0.5e-9
CLOCK_EDGE_S = 80e-12
OFFSET_SPAN_V = 0.020
OFFSET_CYCLES = 40
OFFSET_START_S = 2e-9
APERTURE_CYCLES = 41
APERTURE_FIRST_S = -120e-12
APERTURE_STEP_S = 6e-12
APERTURE_GUESS_S = 200e-12
APERTURE_SWING_V = 0.4
DATA_RAMP_S = 100e-12
DECIDE_AFTER_S = 0.55e-9

SAMPLE_DELAY_S = 0.2e-9
VOTE_CYCLES = 15

# Band and fine grid of the ring table. The band DAC steps by two units from
# band 16 up, and fine's weight steps at bands 8, 16 and 24, so the grid holds
# both sides of each step and is never read across one. Within a segment the
# frequency bends over both codes, so the table is read as a parabola through
# three fine codes and then through the segment's three bands. integ is
# linear in its code, and 32 is the table's own point.
RING_BANDS = [0, 4, 7, 8, 11, 15, 16, 19, 23, 24, 27, 31]
RING_BAND_STEPS = [8, 16, 24]
RING_FINES = [0, 128, 255]
RING_INTEG = [63]
INTEG_MID = 32
RING_PROBE = (16, 128)
RING_SLOW_BANDS = 8
RING_SLOW_STOP_S = 15e-9
RING_CHECKS = [(5, 212), (21, 42)]
RING_SESSION_POINTS = 9
# The lane's model makes one lock, so its table holds only the codes that
# the lock asks for: the band search's path at fine's hold code (the logic's
# FINE_HOLD reset value) and the band found over the grid's fine codes.
FINE_HOLD = 100
LANE_RING_REQUESTS = 16
# The monitor's DAC is a resistor ladder, so five codes measured through the
# monitor and a straight line between them give its 64 thresholds. All 64
# through the monitor cost about ten CPU minutes a corner.
MONITOR_CODES = [0, 16, 32, 48, 63]
SAMPLER_NAMES = ("d0", "e0", "d1", "e1")

# ----------------------------------------------------------------------------
# Lane stage
# ----------------------------------------------------------------------------
PRBS_ORDER = 7
PRBS_SEED = 1
FIRST_BIT_S = 2e-9
START_BIT = 2
SETTLE_BITS = 64
COMPARED_BITS = 127
LANE_BITS = SETTLE_BITS + COMPARED_BITS + 28
# The eye tool needs 32 slots at every bin of the opening, after the first
# 10 bits, so 42 bits is the shortest check run that still gives its centre.
# The free ring then runs about 15 ck0 periods after its settling time.
CHECK_BITS = 42
CHECK_SETTLE_S = 10e-9
EYE_SKIP_BITS = 10
START_OFFSET_UI = 0.15
PILOT_EXTRA_BITS = 8
PLATE_TOLERANCE = 0.05
MONITOR_LANE_CODE = 32

# Ring nodes whose voltages at the capture instant start the lane's ring
# (lane.spice writes them to lane_state).
RING_STATE_NODES = [f"xlane.ph{index}" for index in range(8)]

# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
TRACK_BITS = 10_000_000
TRACK_PPM = 300
SJ_UIPP = 0.3
SJ_HZ = 1e6
RJ_UI_RMS = 0.02
STEP_BITS = 1_000_000
SEED = 1


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
class Wave:
    def __init__(self, path):
        path = pathlib.Path(path)
        if not path.exists():
            raise BenchError(f"{path} was not written")
        lines = path.read_text().split("\n")
        names = lines[0].split()
        if len(names) < 2:
            raise BenchError(f"{path} has no header of vector names")
        self.names = names
        rows = []
        for line in lines[1:]:
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != len(names):
                raise BenchError(f"{path}: a row holds {len(fields)} fields for {len(names)} names")
            row = [float(field) for field in fields]
            if not all(math.isfinite(value) for value in row):
                raise BenchError(f"{path}: a row holds a value that is not finite ({line.strip()})")
            if rows and row[0] < rows[-1][0]:
                raise BenchError(f"{path}: the scale goes back from {rows[-1][0]:.6g} to {row[0]:.6g}")
            rows.append(row)
        if len(rows) < 2:
            raise BenchError(f"{path} holds fewer than two rows")
        self.columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
        self.scale = self.columns[names[0]]

    def column(self, name):
        if name not in self.columns:
            raise BenchError(f"no vector {name} in the wave (has {', '.join(self.names)})")
        return self.columns[name]

    def difference(self, pos, neg):
        return [p - n for p, n in zip(self.column(pos), self.column(neg))]

    def at(self, values, t):
        return interpolate(self.scale, values, t)

    def mean(self, values, start, stop):
        picked = [v for s, v in zip(self.scale, values) if start <= s <= stop]
        if not picked:
            raise BenchError(f"no samples between {start:.4g} and {stop:.4g} s")
        return sum(picked) / len(picked)

    def crossings(self, values, level, rising, start, stop):
        found = []
        for index in range(1, len(self.scale)):
            t0, t1 = self.scale[index - 1], self.scale[index]
            if t1 < start or t0 > stop:
                continue
            v0, v1 = values[index - 1] - level, values[index] - level
            if (rising and v0 < 0 <= v1) or (not rising and v0 > 0 >= v1):
                t = t0 + (t1 - t0) * v0 / (v0 - v1)
                if start <= t <= stop:
                    found.append(t)
        return found

    def sampled(self, values, start, count, dt=WAVE_DT):
        if start + (count - 1) * dt > self.scale[-1] + 1e-15:
            raise BenchError("the wave ends before the record it must give")
        return [self.at(values, start + index * dt) for index in range(count)]


def interpolate(scale, values, t):
    if t < scale[0] or t > scale[-1]:
        raise BenchError(f"time {t:.6g} s lies outside the wave")
    low, high = 0, len(scale) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if scale[middle] <= t:
            low = middle
        else:
            high = middle
    span = scale[high] - scale[low]
    if span <= 0:
        return values[low]
    return values[low] + (values[high] - values[low]) * (t - scale[low]) / span


def wave_record(values, dt=WAVE_DT):
    return {"dt_s": dt, "values": [round(value, 9) for value in values]}


def pwl(points):
    text = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    return f"pwl({text})"


# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------
class Runner:
    def __init__(self):
        self.runs = 0

    def ngspice(self, deck, folder, setup):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "setup.spice").write_text("\n".join(setup) + "\n")
        target = folder / deck
        target.write_text((DECKS / deck).read_text())
        log = folder / (target.stem + ".log")
        self.runs += 1
        run_ngspice(folder, target.name, log)
        return folder


def run_tool_status(tool, arguments):
    # Exit 1 with every figure printed is how the model reports a lane that
    # did not lock, so the caller gets the figures and decides.
    program = BIN / tool
    if not program.exists():
        raise BenchError(f"{program} is not built")
    argv = [str(program)]
    for key, value in arguments:
        argv += ["--" + key.replace("_", "-")] + ([] if value is None else [str(value)])
    result = subprocess.run(argv, capture_output=True, text=True)
    if result.returncode not in (0, 1):
        raise BenchError(f"{tool} failed ({result.returncode}): {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        if not line.strip():
            continue
        if "=" not in line:
            raise BenchError(f"{tool} printed an unparsed line: {line!r}")
        name, value = (part.strip() for part in line.split("=", 1))
        try:
            figures[name] = float(value)
        except ValueError:
            raise BenchError(f"{tool} printed a value that is not a number: {line!r}")
    return figures, result.returncode, result.stderr.strip()


def run_tool(tool, arguments):
    figures, status, message = run_tool_status(tool, arguments)
    if status != 0:
        raise BenchError(f"{tool} failed ({status}): {message}")
    return figures


def measure(tool, **options):
    return run_tool(tool, [(key, value) for key, value in options.items()])


# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------
# Independent block runs go to a pool of worker processes, each running one
# ngspice (or model) process at a time, so DATCOR_JOBS bounds the processes.
# A worker measures its own CPU, because the parent's child time mixes jobs
# that overlap.
JOBS_DEFAULT = 3


def job_count():
    text = os.environ.get("DATCOR_JOBS", "").strip()
    if not text:
        return JOBS_DEFAULT
    try:
        count = int(text)
    except ValueError:
        raise BenchError(f"DATCOR_JOBS={text!r} is not a whole number")
    if count < 1:
        raise BenchError(f"DATCOR_JOBS={count} runs nothing")
    return count


def own_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + child_cpu_s()


class Job:
    def __init__(self):
        self.runner = Runner()
        self.entries = []

    def timed(self, stage, task, function, *arguments):
        progress(stage, f"{task} started")
        start, runs, wall = own_cpu_s(), self.runner.runs, time.time()
        result = function(*arguments)
        entry = {"stage": stage, "task": task, "cpu_s": own_cpu_s() - start,
                 "runs": self.runner.runs - runs, "start": wall, "end": time.time()}
        self.entries.append(entry)
        progress(stage, f"{task}: {entry['cpu_s']:.1f} CPU s, {entry['end'] - wall:.1f} s wall, "
                        f"{entry['runs']} ngspice runs")
        return result


def worker(function, arguments):
    job = Job()
    result = function(job, *arguments)
    return result, job.entries


class Pool:
    def __init__(self):
        self.jobs = job_count()
        self.executor = concurrent.futures.ProcessPoolExecutor(
            max_workers=self.jobs, mp_context=multiprocessing.get_context("spawn"))
        self.entries = []
        self.start = time.time()

    def submit(self, function, *arguments):
        return self.executor.submit(worker, function, arguments)

    def result(self, future):
        result, entries = future.result()
        self.entries += entries
        return result

    def close(self):
        self.executor.shutdown(wait=True, cancel_futures=True)

    def __enter__(self):
        return self

    def __exit__(self, *details):
        self.close()
        return False


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------
class Corner:
    def __init__(self):
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        self.folder = pathlib.Path(environment("SIGNOFF_DIR")).resolve()
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.name = os.environ.get("SIGNOFF_CORNER", "")
        self.process = os.environ.get("SIGNOFF_PROCESS", self.name)
        temp = os.environ.get("SIGNOFF_TEMP", "")
        self.temp = float(temp) if temp else None
        pulse = os.environ.get("SIGNOFF_PLATE_PULSE_MVPPD", "")
        self.plate_pulse_mvppd = float(pulse) if pulse else None
        for path in (self.header, self.netlist):
            if not pathlib.Path(path).exists():
                raise BenchError(f"{path} does not exist")

    def folder_for(self, name):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        return folder

    def includes(self, channel=False):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        if channel:
            lines.append(f".include {ROOT / 'spice' / 'channel.spice'}")
        return lines


# ----------------------------------------------------------------------------
# Front end
# ----------------------------------------------------------------------------
def frontend_pulse(corner, runner):
    side = DRIVER_VPPD * PULSE_SCALE / 4
    stop = PULSE_STEP_S + (PULSE_UI + 1) * UI
    setup = corner.includes(channel=True) + [
        f".param drive_cm = {DRIVER_VCM}",
        f".param drive_side = {side:.6g}",
        f".param step_time = {PULSE_STEP_S}",
        f".csparam pulse_stop = {stop:.6g}",
    ]
    folder = runner.ngspice("frontend_pulse.spice", corner.folder_for("frontend_pulse"), setup)
    wave = Wave(folder / "pulse_wave")
    plate_cm = (wave.column("v(plate_p)")[0] + wave.column("v(plate_n)")[0]) / 2
    return wave, plate_cm


def loop_hold_spread(wave):
    held = wave.difference("v(xpreamp.fb_p)", "v(xpreamp.fb_n)")
    return max(held) - min(held)


def preamp_dc(corner, runner, plate_cm):
    setup = corner.includes() + [f".param plate_cm = {plate_cm:.6g}"]
    folder = runner.ngspice("preamp_dc.spice", corner.folder_for("preamp_dc"), setup)
    wave = Wave(folder / "preamp_dc")
    # The sweep must see the pulse-speed transfer, so the offset loop stays held.
    spread = loop_hold_spread(wave)
    if spread > LOOP_HOLD_V:
        raise BenchError(f"the offset loop's filter moves {spread * 1e3:.3g} mV during the preamp sweep")
    output = wave.difference("v(pre_p)", "v(pre_n)")
    sweep = wave.scale
    top = wave.at(output, DC_SPAN_V)
    bottom = wave.at(output, -DC_SPAN_V)
    inner = wave.at(output, 0.75 * DC_SPAN_V) - wave.at(output, -0.75 * DC_SPAN_V)
    limit = (top - bottom) / 2
    if limit <= 0 or abs(inner / 2 - limit) > 0.02 * limit:
        raise BenchError(f"the preamp does not limit within +-{DC_SPAN_V} V "
                         f"({inner / 2:.4g} V against {limit:.4g} V)")
    offset = wave.at(output, 0.0)
    common = wave.at([(p + n) / 2 for p, n in zip(wave.column("v(pre_p)"), wave.column("v(pre_n)"))], 0.0)
    gain = (wave.at(output, 0.01) - wave.at(output, -0.01)) / 0.02
    if sweep[0] > -DC_SPAN_V + 1e-9 or sweep[-1] < DC_SPAN_V - 1e-9:
        raise BenchError("the preamp sweep does not span its range")
    source_r, source_c = output_impedance(Wave(folder / "preamp_z"))
    return {"limit_v": limit, "offset_v": offset, "common_v": common, "gain": gain,
            "source_r": source_r, "source_c": source_c}


def output_impedance(wave):
    # resistance from the low point, capacitance from the admittance at the high one
    low, high = wave.scale[0], wave.scale[-1]
    if not (low < SOURCE_LOW_HZ * 1.01 and high > SOURCE_HIGH_HZ * 0.99) or len(wave.scale) != 3:
        raise BenchError("the output impedance run does not hold its three frequencies")
    resistance = wave.column("z_real")[0]
    real, imag = wave.column("z_real")[-1], wave.column("z_imag")[-1]
    capacitance = -imag / (real * real + imag * imag) / (2 * math.pi * high)
    if not SOURCE_R_RANGE[0] < resistance < SOURCE_R_RANGE[1]:
        raise BenchError(f"the preamp's output resistance reads {resistance:.4g} ohm")
    if not SOURCE_C_RANGE[0] < capacitance < SOURCE_C_RANGE[1]:
        raise BenchError(f"the preamp's output capacitance reads {capacitance * 1e15:.4g} fF")
    return resistance, capacitance


def plate_to_preamp(wave, preamp):
    output = wave.difference("v(pre_p)", "v(pre_n)")
    base = wave.at(output, PULSE_STEP_S - 0.2e-9)
    limit = preamp["limit_v"]
    count = PULSE_UI * 128
    values = []
    for value in wave.sampled(output, PULSE_STEP_S, count):
        share = (value - base) / limit
        if abs(share) >= 0.95:
            raise BenchError("the scaled pulse drives the preamp into limiting")
        values.append(limit * math.atanh(share) / PULSE_SCALE)
    plate = wave.difference("v(plate_p)", "v(plate_n)")
    plate_peak = max(abs(value) for value in plate) / PULSE_SCALE
    return values, plate_peak


def stages(corner, runner, preamp):
    setup = corner.includes() + [
        f".param pre_cm = {preamp['common_v']:.6g}",
        f".param source_r = {preamp['source_r']:.6g}",
        f".param source_c = {preamp['source_c']:.6g}",
        f".param ramp_peak = {RAMP_PEAK_V}",
        f".param flip_peak = {FLIP_PEAK_V}",
        f".param flip_time = {FLIP_TIME_S}",
        f".param small_step = {SMALL_STEP_V}",
        f".param small_time = {SMALL_TIME_S}",
        f".param stages_stop = {STAGES_STOP_S}",
        f".csparam stages_stop = {STAGES_STOP_S}",
    ]
    folder = runner.ngspice("stages.spice", corner.folder_for("stages"), setup)
    wave = Wave(folder / "stages_wave")
    vin = wave.difference("v(in_p)", "v(in_n)")
    hys = wave.difference("v(xcore.hys_p)", "v(xcore.hys_n)")
    lin = wave.difference("v(xcore.lin_p)", "v(xcore.lin_n)")
    total = wave.difference("v(sum_p)", "v(sum_n)")
    hys_cm = [(p + n) / 2 for p, n in zip(wave.column("v(xcore.hys_p)"), wave.column("v(xcore.hys_n)"))]
    lin_cm = [(p + n) / 2 for p, n in zip(wave.column("v(xcore.lin_p)"), wave.column("v(xcore.lin_n)"))]

    low = wave.mean(hys, *LOW_HOLD)
    high = wave.mean(hys, *HIGH_HOLD)
    if not high - low > 0.05:
        raise BenchError(f"the hysteresis stage does not hold two states ({low:.4g} V, {high:.4g} V)")
    middle = (low + high) / 2
    rises = wave.crossings(hys, middle, True, *RISING_RAMP)
    falls = wave.crossings(hys, middle, False, *FALLING_RAMP)
    if len(rises) != 1 or len(falls) != 1:
        raise BenchError(f"the slow ramps flip the stage {len(rises)} and {len(falls)} times, not once each")
    upper = wave.at(vin, rises[0])
    lower = wave.at(vin, falls[0])
    sum_low = wave.mean(total, *LOW_HOLD)
    sum_high = wave.mean(total, *HIGH_HOLD)
    hys_gain = (sum_high - sum_low) / (high - low)

    # flip from low to high, from the input's crossing of the upper threshold
    crossing = wave.crossings(vin, upper, True, FLIP_TIME_S - 0.5e-9, FLIP_TIME_S + 0.5e-9)
    if len(crossing) != 1:
        raise BenchError("the fast flip does not cross the upper threshold once")
    if not wave.at(hys, FLIP_TIME_S + 2e-9) > middle:
        raise BenchError("the fast flip does not set the hysteresis stage")
    hys_step = wave.sampled(hys, crossing[0], STEP_UI * 128)

    # small step into the linear stage, state held high
    before = SMALL_TIME_S - 0.1e-9
    end = STAGES_STOP_S
    delta_in = wave.at(vin, end) - wave.at(vin, before)
    delta_lin = wave.at(lin, end) - wave.at(lin, before)
    delta_hys = wave.at(hys, end) - wave.at(hys, before)
    delta_sum = wave.at(total, end) - wave.at(total, before)
    if not delta_in > 0.5 * SMALL_STEP_V or abs(delta_lin) < 1e-4:
        raise BenchError("the small step does not reach the linear stage")
    # The core's input follows the source through its own RC, which the
    # preamp's response already holds, so the step is read that much later.
    input_lag = input_delay(wave, vin, before, end)
    base = wave.at(lin, before)
    count = int((end - SMALL_TIME_S - input_lag) / WAVE_DT)
    lin_step = [(value - base) / delta_in for value in wave.sampled(lin, SMALL_TIME_S + input_lag, count)]
    lin_gain = (delta_sum - hys_gain * delta_hys) / delta_lin

    return {
        "upper_v": upper, "lower_v": lower, "low_v": low, "high_v": high,
        "hys_step": hys_step, "lin_step": lin_step,
        "hys_gain": hys_gain, "lin_gain": lin_gain,
        "hys_cm": (wave.mean(hys_cm, *LOW_HOLD) + wave.mean(hys_cm, *HIGH_HOLD)) / 2,
        "lin_cm": wave.mean(lin_cm, *LOW_HOLD),
        "lin_level": wave.mean(lin, *LOW_HOLD),
        "sum_cm": wave.mean([(p + n) / 2 for p, n in zip(wave.column("v(sum_p)"), wave.column("v(sum_n)"))],
                            *LOW_HOLD),
    }


def input_delay(wave, vin, before, end):
    # area above the normalised input step after its nominal time
    start, final = wave.at(vin, before), wave.at(vin, end)
    times = [SMALL_TIME_S + index * WAVE_DT for index in range(int((end - SMALL_TIME_S) / WAVE_DT))]
    above = [1 - (wave.at(vin, t) - start) / (final - start) for t in times]
    area = (sum(above) - (above[0] + above[-1]) / 2) * WAVE_DT
    if not 0 <= area < SMALL_LAG_LIMIT_S:
        raise BenchError(f"the core's input lags the small step by {area * 1e12:.3g} ps")
    return area


def summer(corner, runner, stage, preamp):
    setup = corner.includes() + [
        f".param pre_cm = {preamp['common_v']:.6g}",
        f".param source_r = {preamp['source_r']:.6g}",
        f".param source_c = {preamp['source_c']:.6g}",
        f".param flip_low = {stage['lower_v'] - SUMMER_FLIP_MARGIN_V:.6g}",
        f".param flip_high = {stage['upper_v'] + SUMMER_FLIP_MARGIN_V:.6g}",
        f".param step_time = {SUMMER_STEP_S}",
        f".csparam summer_stop = {SUMMER_STOP_S}",
    ]
    folder = runner.ngspice("summer.spice", corner.folder_for("summer"), setup)
    wave = Wave(folder / "summer_wave")
    start = SUMMER_STEP_S - SUMMER_LEAD_S
    count = int(SUMMER_FIT_S / SUMMER_FIT_DT) + 1
    traces = []
    for pos, neg in (("xcore.hys_p", "xcore.hys_n"), ("xcore.lin_p", "xcore.lin_n"), ("sum_p", "sum_n")):
        values = wave.sampled(wave.difference(f"v({pos})", f"v({neg})"), start, count, SUMMER_FIT_DT)
        traces.append([value - values[0] for value in values])
    hys, lin, out = traces
    drive = [stage["hys_gain"] * a + stage["lin_gain"] * b for a, b in zip(hys, lin)]
    fit = fit_summer_step(drive, out, SUMMER_FIT_DT)
    if not fit["error_pct"] <= SUMMER_FIT_LIMIT_PCT:
        raise BenchError(f"the summer's two-pole fit misses its output by {fit['error_pct']:.3g}% rms")
    if not SUMMER_SCALE_RANGE[0] <= fit["scale"] <= SUMMER_SCALE_RANGE[1]:
        raise BenchError(f"the summer's output is {fit['scale']:.3g} times what the stage gains give")
    progress("summer step", f"poles {fit['tau_fast_s'] * 1e12:.2f} and {fit['tau_slow_s'] * 1e12:.2f} ps, "
                            f"scale {fit['scale']:.4g}, {fit['error_pct']:.3g}% rms")
    count = int((SUMMER_STOP_S - SUMMER_STEP_S) / WAVE_DT)
    return [two_pole_step(fit["tau_fast_s"], fit["tau_slow_s"], index * WAVE_DT) for index in range(count)]


def two_pole_step(tau_fast, tau_slow, t):
    if tau_fast <= 0:
        return 1 - math.exp(-t / tau_slow)
    if abs(tau_slow - tau_fast) < 1e-15:
        return 1 - (1 + t / tau_slow) * math.exp(-t / tau_slow)
    return 1 - (tau_slow * math.exp(-t / tau_slow) - tau_fast * math.exp(-t / tau_fast)) / (tau_slow - tau_fast)


def low_pass(values, tau, dt):
    if tau <= 0:
        return values
    share = 1 - math.exp(-dt / tau)
    out, state = [], values[0]
    for value in values:
        state += share * (value - state)
        out.append(state)
    return out


def fit_summer_step(drive, out, dt):
    # drive is the summer's input at its measured gains. Each pair of poles
    # gives the one common scale by least squares, and the pair with the
    # smallest residual wins, first on a coarse grid, then finer.
    if len(drive) != len(out) or len(out) < 20:
        raise BenchError("the summer fit needs two traces of equal length")
    final = sum(out[-10:]) / 10
    if not abs(final) > SUMMER_MIN_STEP_V:
        raise BenchError(f"the summer output steps by {final * 1e3:.3g} mV only")

    def search(slow_taus, fast_taus):
        best = None
        for tau_slow in slow_taus:
            slow = low_pass(drive, tau_slow, dt)
            for tau_fast in fast_taus:
                if tau_fast > tau_slow:
                    continue
                x = low_pass(slow, tau_fast, dt)
                power = sum(a * a for a in x)
                if power <= 0:
                    continue
                scale = sum(a * o for a, o in zip(x, out)) / power
                residual = sum((o - scale * a) ** 2 for a, o in zip(x, out))
                if best is None or residual < best[0]:
                    best = (residual, tau_slow, tau_fast, scale)
        if best is None:
            raise BenchError("the summer fit found no pair of poles")
        return best

    coarse = [index * SUMMER_COARSE_TAU_S for index in range(int(SUMMER_MAX_TAU_S / SUMMER_COARSE_TAU_S) + 1)]
    best = search(coarse, coarse)
    if best[1] >= SUMMER_MAX_TAU_S:
        raise BenchError(f"the summer's slow pole reaches the end of the search ({best[1] * 1e12:.3g} ps)")

    def around(centre):
        values = [centre + (index - 8) * SUMMER_COARSE_TAU_S / 8 for index in range(17)]
        return [value for value in values if value >= 0]
    residual, tau_slow, tau_fast, scale = search(around(best[1]), around(best[2]))
    return {"tau_slow_s": tau_slow, "tau_fast_s": tau_fast, "scale": scale,
            "error_pct": 100 * math.sqrt(residual / len(out)) / abs(final)}


# ----------------------------------------------------------------------------
# Samplers
# ----------------------------------------------------------------------------
def clock_source_edge(cycle, quarter=0):
    return CLOCK_DELAY_S + quarter * CLOCK_PERIOD / 4 + CLOCK_EDGE_S / 2 + cycle * CLOCK_PERIOD


def sampler_plan():
    # slow ramp up and down, one level a clock cycle
    points = [(0.0, -OFFSET_SPAN_V), (OFFSET_START_S, -OFFSET_SPAN_V)]
    up_end = OFFSET_START_S + OFFSET_CYCLES * CLOCK_PERIOD
    down_end = up_end + OFFSET_CYCLES * CLOCK_PERIOD
    points += [(up_end, OFFSET_SPAN_V), (down_end, -OFFSET_SPAN_V)]

    # edges stepped across the ck0 edge
    first_cycle = int(math.ceil((down_end - CLOCK_DELAY_S) / CLOCK_PERIOD)) + 2
    level = -APERTURE_SWING_V / 2
    settle = clock_source_edge(first_cycle - 1)
    points.append((settle, level))
    edges = []
    for index in range(APERTURE_CYCLES):
        cycle = first_cycle + index
        edge = clock_source_edge(cycle) + APERTURE_GUESS_S + APERTURE_FIRST_S + index * APERTURE_STEP_S
        points.append((edge - DATA_RAMP_S / 2, level))
        level = -level
        points.append((edge + DATA_RAMP_S / 2, level))
        edges.append((cycle, edge, level))
    stop = clock_source_edge(first_cycle + APERTURE_CYCLES) + 0.2e-9
    points.append((stop, level))
    return points, up_end, down_end, edges, stop


def ramp_value(points, t):
    return interpolate([p[0] for p in points], [p[1] for p in points], t)


def threshold_from_ramp(levels, decisions, rising):
    # Midpoint between the last decision of the old sign and the first of the
    # new one; every later decision must agree.
    if len(levels) != len(decisions) or len(levels) < 2:
        raise BenchError("a ramp needs one decision a level and at least two levels")
    steps = [after - before for before, after in zip(levels, levels[1:])]
    moving = all(step > 0 for step in steps) if rising else all(step < 0 for step in steps)
    if not moving:
        raise BenchError(f"a {'rising' if rising else 'falling'} ramp's levels do not move that way")
    target = 1 if rising else 0
    if decisions[0] == target:
        raise BenchError("a ramp starts past the sampler's threshold")
    for index in range(len(decisions)):
        if all(decision == target for decision in decisions[index:]) and index > 0:
            return (levels[index - 1] + levels[index]) / 2
    raise BenchError("the ramp never turns a sampler over")


def samplers(corner, runner, stage):
    points, up_end, down_end, edges, stop = sampler_plan()
    half = corner.vdd / 2
    setup = corner.includes() + [
        f".param sum_cm = {stage['sum_cm']:.6g}",
        f".param clock_delay = {CLOCK_DELAY_S}",
        f".param clock_edge = {CLOCK_EDGE_S}",
        f".param clock_period = {CLOCK_PERIOD:.8g}",
        f".csparam samplers_stop = {stop:.6g}",
        f"Vdata data 0 {pwl(points)}",
    ]
    folder = runner.ngspice("samplers.spice", corner.folder_for("samplers"), setup)
    wave = Wave(folder / "samplers_wave")

    rising_v, falling_v = {}, {}
    clocks = {"d0": ("v(ck0)", "v(d0)"), "e0": ("v(ck90)", "v(e0)"), "d1": ("v(ck180)", "v(d1)"),
              "e1": ("v(ck270)", "v(e1)")}
    for name, (clock, output) in clocks.items():
        rises = wave.crossings(wave.column(clock), half, True, OFFSET_START_S, down_end)
        up = [t for t in rises if t <= up_end]
        down = [t for t in rises if t > up_end]
        if len(up) < OFFSET_CYCLES - 2 or len(down) < OFFSET_CYCLES - 2:
            raise BenchError(f"clock {clock} has too few edges in the offset ramps")
        found = []
        for edges_in_ramp, rising in ((up, True), (down, False)):
            levels = [ramp_value(points, t) for t in edges_in_ramp]
            decisions = [1 if wave.at(wave.column(output), t + DECIDE_AFTER_S) > half else 0
                         for t in edges_in_ramp]
            found.append(threshold_from_ramp(levels, decisions, rising))
        rising_v[name], falling_v[name] = found

    # aperture on d0: sign of each edge's sample against its position
    ck0 = wave.crossings(wave.column("v(ck0)"), half, True, edges[0][1] - 0.7e-9, stop)
    early = []
    late = []
    for cycle, edge, level in edges:
        nearest = min(ck0, key=lambda t: abs(t - edge))
        if abs(nearest - edge) > 0.4e-9:
            raise BenchError("no ck0 edge near an aperture data edge")
        decision = wave.at(wave.column("v(d0)"), nearest + DECIDE_AFTER_S) > half
        took_new = decision == (level > 0)
        (early if took_new else late).append(edge - nearest)
    if not early or not late:
        raise BenchError("the aperture sweep does not cross the sampling instant")
    if max(early) > min(late):
        raise BenchError("the aperture sweep gives no single sampling instant")
    aperture = (max(early) + min(late)) / 2
    return {"rising_v": rising_v, "falling_v": falling_v, "aperture_s": aperture}


# ----------------------------------------------------------------------------
# Detector latency
# ----------------------------------------------------------------------------
def vote_streams():
    # Four votes, a cycle after each transition: two across an e1 sample
    # (d1 to the next d0, at cycles 4 and 8) and two across an e0 sample (d0
    # to d1 within cycles 10 and 12). Each pair holds one edge sample equal to
    # the new bit and one equal to the old bit, so both up and dn fire.
    d0 = {4, 5, 6, 7, 11, 12}
    d1 = {4, 5, 6, 7, 10, 11}
    e0 = {4, 5, 6, 7, 10, 11, 12}
    e1 = {3, 4, 5, 6, 7, 10, 11}
    cycles = range(VOTE_CYCLES)
    return {"d0": (0, [int(n in d0) for n in cycles]), "e0": (1, [int(n in e0) for n in cycles]),
            "d1": (2, [int(n in d1) for n in cycles]), "e1": (3, [int(n in e1) for n in cycles])}


def half_vote(before, edge, after):
    late, early = before != edge, edge != after
    if late and early:
        raise BenchError("the detector's vote streams hold an edge sample unlike both its neighbours")
    return "up" if late else "dn" if early else None


def expected_votes():
    # Each vote as the model groups it: its half, the ck0 edge that takes the
    # next d0 (the model's latency reference) and up or dn, in edge order.
    streams = {name: bits for name, (_, bits) in vote_streams().items()}
    votes = []
    for cycle in range(VOTE_CYCLES):
        next_d0 = streams["d0"][cycle + 1] if cycle + 1 < VOTE_CYCLES else 0
        halves = (("e0", streams["d0"][cycle], streams["e0"][cycle], streams["d1"][cycle]),
                  ("e1", streams["d1"][cycle], streams["e1"][cycle], next_d0))
        for half, before, edge, after in halves:
            kind = half_vote(before, edge, after)
            if kind:
                votes.append((half, cycle + 1, kind))
    return votes


def detector_crossings(wave, level, stop):
    clock = wave.crossings(wave.column("v(clk)"), level, True, 0, stop)
    start = clock_source_edge(3)
    up = wave.crossings(wave.column("v(up)"), level, True, start, stop)
    dn = wave.crossings(wave.column("v(dn)"), level, True, start, stop)
    return clock, up, dn


def detector_latency(clock, up, dn):
    # The streams fix which vote is up and which dn, so a detector that votes
    # the other way round stops the bench instead of giving a latency.
    expected = expected_votes()
    votes = sorted([(t, "up") for t in up] + [(t, "dn") for t in dn])
    wanted = [kind for _, _, kind in expected]
    found = [kind for _, kind in votes]
    if found != wanted:
        raise BenchError(f"the detector voted {', '.join(found) or 'nothing'} where its samples call for "
                         f"{', '.join(wanted)}")

    delays = {"e0": [], "e1": []}
    for (vote, _), (half, cycle, _) in zip(votes, expected):
        edge = clock_source_edge(cycle)
        reference = min(clock, key=lambda t: abs(t - edge), default=None)
        if reference is None or abs(reference - edge) > CLOCK_PERIOD / 4:
            raise BenchError(f"no detector clock edge near ck0 edge {cycle}")
        delays[half].append(vote - reference)
    if not all(delays.values()):
        raise BenchError("the detector's vote streams leave a half without a vote")
    latency = {half: sum(values) / len(values) for half, values in delays.items()}
    if not all(0 < value < 2 * CLOCK_PERIOD for value in latency.values()):
        raise BenchError(f"detector latency out of range: {latency}")
    return {"e0_s": latency["e0"], "e1_s": latency["e1"]}


def bbpd_latency(corner, runner):
    setup = corner.includes() + [
        f".param clock_delay = {CLOCK_DELAY_S}",
        f".param clock_edge = {CLOCK_EDGE_S}",
        f".param clock_period = {CLOCK_PERIOD:.8g}",
    ]
    ramp = 50e-12
    for name, (quarter, bits) in vote_streams().items():
        points = [(0.0, 0.0)]
        for cycle, bit in enumerate(bits):
            previous = bits[cycle - 1] if cycle else 0
            if bit != previous:
                t = clock_source_edge(cycle, quarter) + SAMPLE_DELAY_S
                points += [(t - ramp / 2, previous * corner.vdd), (t + ramp / 2, bit * corner.vdd)]
        setup.append(f"Vs_{name} s_{name} 0 {pwl(points)}")
    stop = clock_source_edge(VOTE_CYCLES)
    setup.append(f".csparam bbpd_stop = {stop:.6g}")
    folder = runner.ngspice("bbpd.spice", corner.folder_for("bbpd"), setup)
    wave = Wave(folder / "bbpd_wave")
    return detector_latency(*detector_crossings(wave, corner.vdd / 2, stop))


# ----------------------------------------------------------------------------
# Ring and monitor, through their own run modules
# ----------------------------------------------------------------------------
def ring_point(band, fine, integ=INTEG_MID, up=0, dn=0):
    return {"band": band, "fine": fine, "integ": integ, "up": up, "dn": dn}


def ring_plan(checked=True):
    grid = [ring_point(band, fine) for band in RING_BANDS for fine in RING_FINES]
    probe = [ring_point(*RING_PROBE, integ=code) for code in RING_INTEG]
    probe += [ring_point(*RING_PROBE, up=1), ring_point(*RING_PROBE, dn=1)]
    checks = [ring_point(*codes) for codes in RING_CHECKS] if checked else []
    return grid, probe, checks


def ring_sessions(points, default_stop):
    # The lowest bands run near 500 MHz, where the module's own run leaves
    # fewer than three whole periods after its settling time, so they get
    # longer sessions of their own. Sessions of a few points spread the table
    # over the pool and cost one deck load each.
    sessions = []
    slow = [index for index, point in enumerate(points) if point["band"] < RING_SLOW_BANDS]
    fast = [index for index, point in enumerate(points) if point["band"] >= RING_SLOW_BANDS]
    for name, group, stop in (("ring_low", slow, max(default_stop, RING_SLOW_STOP_S)),
                              ("ring", fast, default_stop)):
        count = math.ceil(len(group) / RING_SESSION_POINTS)
        for number in range(count):
            part = group[number::count]
            sessions.append((f"{name}_{number}", part, stop))
    return sessions


def ring_measure(job, corner, name, points, stop):
    import ring_runs

    default_stop = ring_runs.STOP_S
    job.runner.runs += 1
    ring_runs.STOP_S = stop
    try:
        return ring_runs.measure(corner.folder_for(name), corner.header, corner.netlist,
                                 corner.vdd, points, clocks=False)
    finally:
        ring_runs.STOP_S = default_stop


def ring_job(job, corner, name, points, stop):
    return job.timed("ring tables", f"{name}, {len(points)} points of {stop * 1e9:g} ns",
                     ring_measure, job, corner, name, points, stop)


def ring_clock_job(job, corner, codes):
    # the one point run with the real samplers and monitor on the clocks
    def run():
        import ring_runs

        job.runner.runs += 1
        point = ring_point(*codes)
        return ring_runs.measure(corner.folder_for("ring_clocks"), corner.header, corner.netlist,
                                 corner.vdd, [point], clocks=True)[0]

    return job.timed("ring clocks", f"band {codes[0]}, fine {codes[1]}", run)


def ring_default_stop():
    import ring_runs

    return ring_runs.STOP_S


def submit_ring_tables(pool, corner):
    grid, probe, checks = ring_plan()
    points = grid + probe + checks
    sessions = ring_sessions(points, ring_default_stop())
    futures = [(indices, pool.submit(ring_job, corner, name, [points[index] for index in indices], stop))
               for name, indices, stop in sessions]
    return points, futures


def missing_ring_point(message):
    # the codes of the model's "holds no point" stop, or None for any other
    found = re.search(r"the ring table holds no point at band (\d+) and fine (\d+)", message or "")
    if not found:
        return None
    band, fine = int(found.group(1)), int(found.group(2))
    if not 0 <= band <= 31 or not 0 <= fine <= 255:
        raise BenchError(f"the model asked for band {band} and fine {fine}, which are not ring codes")
    return band, fine


def ring_request(measured, grid_bands, asked_bands, band, fine):
    # The first code asked for in a band is run alone, as the band search
    # asks for one code a band. A second code in the same band is the
    # frequency search, which reads the band over the grid's fine codes.
    if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band <= 31 or \
            isinstance(fine, bool) or not isinstance(fine, int) or not 0 <= fine <= 255:
        raise BenchError(f"band {band!r} and fine {fine!r} are not ring codes")
    if band in grid_bands or (band, fine) in measured:
        raise BenchError(f"the model asked again for band {band} and fine {fine}, which the table holds")
    if band in asked_bands:
        return [ring_point(band, code) for code in RING_FINES if (band, code) not in measured], True
    return [ring_point(band, fine)], False


def partial_ring(measured, grid_bands, probes):
    # Every code run at integ 32 is listed as a point, and the bands read
    # over fine form the grid. Nothing else is held.
    bands = sorted(grid_bands)
    missing = [(band, fine) for band in bands for fine in RING_FINES if (band, fine) not in measured]
    if missing or not measured:
        raise BenchError(f"the lane's ring table lacks {missing or 'every point'}")
    base = measured.get(RING_PROBE)
    wanted = [("integ", code) for code in RING_INTEG] + [("up", 1), ("dn", 1)]
    if base is None or any(key not in probes for key in wanted):
        raise BenchError("the lane's ring table lacks a probe or its base")
    integ = {code: probes[("integ", code)] / base for code in RING_INTEG}
    integ[INTEG_MID] = 1.0
    return {
        "bands": bands,
        "band_steps": [],
        "fines": RING_FINES if bands else [],
        "freq_hz": [[measured[(band, fine)] for fine in RING_FINES] for band in bands],
        "points": [{"band": band, "fine": fine, "freq_hz": hz} for (band, fine), hz in sorted(measured.items())],
        "integ_codes": sorted(integ),
        "integ_ratio": [integ[code] for code in sorted(integ)],
        "up_ratio": probes[("up", 1)] / base,
        "dn_ratio": probes[("dn", 1)] / base,
    }


def lane_probe_points():
    return [ring_point(*RING_PROBE)] + [ring_point(*RING_PROBE, integ=code) for code in RING_INTEG] + \
        [ring_point(*RING_PROBE, up=1), ring_point(*RING_PROBE, dn=1)]


def probe_results(points, results):
    measured, probes = {}, {}
    for point, result in zip(points, results):
        if point["up"]:
            probes[("up", 1)] = result["freq_hz"]
        elif point["dn"]:
            probes[("dn", 1)] = result["freq_hz"]
        elif point["integ"] != INTEG_MID:
            probes[("integ", point["integ"])] = result["freq_hz"]
        else:
            measured[(point["band"], point["fine"])] = result["freq_hz"]
    return measured, probes


def ring_stop(points):
    default = ring_default_stop()
    return max(default, RING_SLOW_STOP_S) if any(point["band"] < RING_SLOW_BANDS for point in points) else default


def lane_ring_job(job, corner, name, points):
    stop = ring_stop(points)
    return job.timed("ring tables", f"{name}, {len(points)} points of {stop * 1e9:g} ns",
                     ring_measure, job, corner, name, points, stop)


def gather_ring(pool, points, futures):
    results = [None] * len(points)
    for indices, future in futures:
        found = pool.result(future)
        if len(found) != len(indices):
            raise BenchError(f"ring runs returned {len(found)} results for {len(indices)} points")
        for index, result in zip(indices, found):
            results[index] = result
    for point, result in zip(points, results):
        if not isinstance(result, dict) or not result.get("freq_hz", 0) > 0:
            raise BenchError(f"ring run at {point} gave no frequency")
    return results


def ring_tables(pool, points, futures):
    grid, probe, checks = ring_plan()
    results = gather_ring(pool, points, futures)

    table = {}
    for point, result in zip(grid, results):
        table[(point["band"], point["fine"])] = result
    base = table.get(RING_PROBE)
    if base is None:
        raise BenchError("the probe codes are not on the ring grid")
    integ = {code: result["freq_hz"] / base["freq_hz"]
             for code, result in zip(RING_INTEG, results[len(grid):])}
    integ[INTEG_MID] = 1.0
    up = results[len(grid) + len(RING_INTEG)]["freq_hz"]
    dn = results[len(grid) + len(RING_INTEG) + 1]["freq_hz"]
    nearest = min(table, key=lambda codes: abs(table[codes]["freq_hz"] - TARGET_HZ))
    ring = {
        "bands": RING_BANDS,
        "band_steps": RING_BAND_STEPS,
        "fines": RING_FINES,
        "freq_hz": [[table[(band, fine)]["freq_hz"] for fine in RING_FINES] for band in RING_BANDS],
        "integ_codes": sorted(integ),
        "integ_ratio": [integ[code] for code in sorted(integ)],
        "up_ratio": up / base["freq_hz"],
        "dn_ratio": dn / base["freq_hz"],
    }
    check_error = max(abs(table_frequency(ring, *codes) / result["freq_hz"] - 1) * 100
                      for codes, result in zip(RING_CHECKS, results[-len(checks):]))
    return ring, nearest, check_error


def ring_clocks(result):
    names = ("ck90_ui", "ck180_ui", "ck270_ui", "quadrature_error_ui", "duty_pct")
    missing = [name for name in names if name not in result]
    if missing:
        raise BenchError(f"the ring clock run gave no {', '.join(missing)}")
    return {name: result[name] for name in names}


def monitor_job(job, corner, codes, name, quick):
    # Each code gives its rising and falling thresholds. The full sweep takes
    # the falling ones only at MONITOR_CODES.
    import monitor_runs

    def run():
        job.runner.runs += 1
        try:
            folder = corner.folder_for(name)
            if quick:
                return list(monitor_runs.quick_both(folder, corner.header, corner.netlist, corner.vdd, codes))
            records = monitor_runs.sweep(folder, corner.header, corner.netlist, corner.vdd, codes,
                                         [code for code in MONITOR_CODES if code in codes])
            return [(record.rising, record.falling) for record in records]
        except monitor_runs.MonitorError as error:
            return error

    label = f"code {codes[0]}" if len(codes) == 1 else f"{len(codes)} codes"
    return job.timed("monitor thresholds", label, run)


def submit_monitor(pool, corner):
    # Each code is searched from the ideal ladder in its own session, because
    # the module's guess from its neighbours is made for codes one step apart
    # and ran out of tries across a 16-code gap at ss.
    return [pool.submit(monitor_job, corner, [code], f"monitor_{code}", True) for code in MONITOR_CODES]


def finite_values(values, count):
    return isinstance(values, list) and len(values) == count and \
        all(isinstance(v, (int, float)) and math.isfinite(v) for v in values)


def split_pairs(pairs, count):
    # (rising, falling) pairs into two lists, each value finite
    if not isinstance(pairs, list) or len(pairs) != count or \
            not all(isinstance(pair, (tuple, list)) and len(pair) == 2 for pair in pairs):
        raise BenchError("the monitor runs did not give a rising and a falling threshold for every code")
    rising = [pair[0] for pair in pairs]
    falling = [pair[1] for pair in pairs]
    if not finite_values(rising, count):
        raise BenchError("the monitor runs did not give a rising threshold for every code")
    return rising, falling


def monitor_thresholds(pool, corner, futures):
    # Rising and falling thresholds of all 64 codes, read along the ladder
    # from MONITOR_CODES. A code that finds no threshold falls back on the
    # full sweep, whose falling thresholds follow the rising ones with the
    # memory read along the ladder.
    pairs = []
    failure = None
    for future in futures:
        found = pool.result(future)
        if isinstance(found, Exception):
            failure = failure or found
        else:
            pairs += found
    if failure is None:
        rising, falling = split_pairs(pairs, len(MONITOR_CODES))
        if not finite_values(falling, len(MONITOR_CODES)):
            raise BenchError("the monitor runs did not give a falling threshold for every code")
        measured = {code: pair for code, pair in zip(MONITOR_CODES, zip(rising, falling))}
        return ladder_thresholds(MONITOR_CODES, rising), ladder_thresholds(MONITOR_CODES, falling), measured

    progress("monitor thresholds", f"{failure}; sweeping all 64 codes")
    found = pool.result(pool.submit(monitor_job, corner, list(range(64)), "monitor", False))
    if isinstance(found, Exception):
        raise BenchError(f"monitor sweep: {found}")
    rising, falling = split_pairs(found, 64)
    memory = [rising[code] - falling[code] for code in MONITOR_CODES]
    if not finite_values(memory, len(MONITOR_CODES)):
        raise BenchError("the monitor sweep did not give a falling threshold at every measured code")
    memory = ladder_thresholds(MONITOR_CODES, memory)
    measured = {code: (rising[code], falling[code]) for code in MONITOR_CODES}
    return rising, [value - step for value, step in zip(rising, memory)], measured


def worst_memory(sampler):
    # largest rising minus falling threshold of the four samplers
    return max(sampler["rising_v"][name] - sampler["falling_v"][name] for name in SAMPLER_NAMES)


def threshold_figures(sampler, monitor):
    # both thresholds of every sampler and of each measured monitor code, mV
    figures = {}
    for name in SAMPLER_NAMES:
        figures[f"sampler_{name}_rising_mv"] = sampler["rising_v"][name] * 1e3
        figures[f"sampler_{name}_falling_mv"] = sampler["falling_v"][name] * 1e3
    for code, (rising, falling) in sorted(monitor.items()):
        figures[f"monitor_code{code}_rising_mv"] = rising * 1e3
        figures[f"monitor_code{code}_falling_mv"] = falling * 1e3
    return figures


def ladder_thresholds(codes, values):
    # Straight line between the measured codes, one threshold a code
    if any(high <= low for low, high in zip(codes, codes[1:])) or codes[0] != 0 or codes[-1] != 63:
        raise BenchError(f"monitor codes {codes} do not rise from 0 to 63")
    thresholds = []
    for code in range(64):
        index = max(i for i in range(len(codes) - 1) if codes[i] <= code) if code < 63 else len(codes) - 2
        share = (code - codes[index]) / (codes[index + 1] - codes[index])
        thresholds.append(values[index] + share * (values[index + 1] - values[index]))
    return thresholds


def bend_reading(codes, values, code):
    # Polynomial through the four grid codes around the code, or all of them
    # when fewer, as the model reads its table.
    if len(codes) != len(values) or not codes:
        raise BenchError("ring grid codes and values differ in number")
    if len(codes) == 1:
        return values[0]
    count = min(len(codes), 4)
    upper = min(max(sum(1 for value in codes if value <= code), 1), len(codes) - 1)
    first = min(max(upper - 2, 0), len(codes) - count)
    total = 0.0
    for i in range(first, first + count):
        weight = 1.0
        for j in range(first, first + count):
            if j != i:
                weight *= (code - codes[j]) / (codes[i] - codes[j])
        total += weight * values[i]
    return total


def table_frequency(ring, band, fine):
    # Over fine in each grid band, then over the grid bands of the band's own
    # segment, as the model reads it.
    missing = [key for key in ("bands", "band_steps", "fines", "freq_hz") if key not in ring]
    if missing:
        raise BenchError(f"the ring table has no {', '.join(missing)}")
    for point in ring.get("points", []):
        if not isinstance(point, dict) or not {"band", "fine", "freq_hz"} <= set(point):
            raise BenchError(f"ring point {point!r} needs a band, a fine code and a frequency")
        if (point["band"], point["fine"]) == (band, fine):
            return point["freq_hz"]
    if "points" in ring and band not in ring["bands"]:
        raise BenchError(f"the partial ring table holds no band {band} and fine {fine}")
    bands, fines, steps = ring["bands"], ring["fines"], ring["band_steps"]
    if len(ring["freq_hz"]) != len(bands):
        raise BenchError("the ring table needs one row a band")
    if not isinstance(steps, list) or not all(isinstance(step, int) for step in steps):
        raise BenchError(f"ring band_steps {steps!r} is not a list of codes")
    if not bands[0] <= band <= bands[-1] or not fines[0] <= fine <= fines[-1]:
        raise BenchError(f"codes {band}, {fine} lie outside the ring grid")

    def segment(code):
        return sum(1 for step in steps if step <= code)

    picked = [index for index, code in enumerate(bands) if segment(code) == segment(band)]
    column = [bend_reading(fines, ring["freq_hz"][index], fine) for index in picked]
    return bend_reading([bands[index] for index in picked], column, band)


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------
def front_end_job(job, corner):
    runner = job.runner
    pulse_wave, plate_cm = job.timed("frontend pulse", "frontend_pulse", frontend_pulse, corner, runner)
    preamp = job.timed("preamp transfer", "preamp_dc", preamp_dc, corner, runner, plate_cm)
    pulse, plate_peak = plate_to_preamp(pulse_wave, preamp)
    stage_figures = job.timed("hysteresis and linear stages", "stages", stages, corner, runner, preamp)
    summer_step = job.timed("summer step", "summer", summer, corner, runner, stage_figures, preamp)
    sampler = job.timed("samplers", "samplers", samplers, corner, runner, stage_figures)
    return pulse, plate_peak, preamp, stage_figures, summer_step, sampler


def bbpd_job(job, corner):
    return job.timed("detector latency", "bbpd", bbpd_latency, corner, job.runner)


def block_runs(corner, pool, monitor, path=False):
    figures = {}

    # longest first, so the pool ends together
    if path:
        probe_points = lane_probe_points()
        probe_future = pool.submit(lane_ring_job, corner, "ring_probe", probe_points)
        clock_future = pool.submit(ring_clock_job, corner, RING_PROBE)
    else:
        points, ring_futures = submit_ring_tables(pool, corner)
    front_end = pool.submit(front_end_job, corner)
    monitor_futures = submit_monitor(pool, corner) if monitor else []
    detector = pool.submit(bbpd_job, corner)

    pulse, plate_peak, preamp, stage_figures, summer_step, sampler = pool.result(front_end)
    latency = pool.result(detector)
    monitor_measured = {}
    if monitor:
        monitor_rising, monitor_falling, monitor_measured = monitor_thresholds(pool, corner, monitor_futures)
    probe_state = None
    if path:
        results = gather_ring(pool, probe_points, [(list(range(len(probe_points))), probe_future)])
        probe_state = probe_results(probe_points, results)
        ring = partial_ring(probe_state[0], set(), probe_state[1])
        clocks = ring_clocks(pool.result(clock_future))
        figures["ring_table_points"] = len(probe_points)
    else:
        ring, nearest, check_error = ring_tables(pool, points, ring_futures)
        clocks = ring_clocks(pool.result(pool.submit(ring_clock_job, corner, nearest)))
        figures["ring_table_points"] = len(points)
        figures["ring_table_check_pct"] = check_error

    params = {
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd,
                   "temp_c": corner.temp},
        "ui_s": UI,
        "reference_hz": REFERENCE_HZ,
        "plate_to_preamp": wave_record(pulse),
        "preamp": {"limit_v": preamp["limit_v"], "offset_v": preamp["offset_v"]},
        "hysteresis": {"upper_v": stage_figures["upper_v"], "lower_v": stage_figures["lower_v"],
                       "low_v": stage_figures["low_v"], "high_v": stage_figures["high_v"],
                       "step": wave_record(stage_figures["hys_step"])},
        "linear": {"step": wave_record(stage_figures["lin_step"])},
        "summer": {"hys_gain": stage_figures["hys_gain"], "lin_gain": stage_figures["lin_gain"],
                   "step": wave_record(summer_step)},
        "samplers": sampler,
        "clocks": clocks,
        "ring": ring,
        "bbpd": {"latency_e0_s": latency["e0_s"], "latency_e1_s": latency["e1_s"]},
    }
    if monitor:
        params["monitor"] = {"rising_v": monitor_rising, "falling_v": monitor_falling}
    params_path = corner.folder / "params.json"
    params_path.write_text(json.dumps(params, indent=1) + "\n")

    figures.update({
        "block_plate_pulse_mvppd": 2 * plate_peak * 1e3,
        "preamp_peak_mv": max(abs(value) for value in pulse) * 1e3,
        "preamp_limit_mv": preamp["limit_v"] * 1e3,
        "preamp_offset_mv": preamp["offset_v"] * 1e3,
        "preamp_gain_db": 20 * math.log10(abs(preamp["gain"])),
        "hysteresis_upper_mv": stage_figures["upper_v"] * 1e3,
        "hysteresis_lower_mv": stage_figures["lower_v"] * 1e3,
        "hysteresis_window_mv": (stage_figures["upper_v"] - stage_figures["lower_v"]) * 1e3,
        "hysteresis_swing_mv": (stage_figures["high_v"] - stage_figures["low_v"]) * 1e3,
        "summer_hys_gain": stage_figures["hys_gain"],
        "summer_lin_gain": stage_figures["lin_gain"],
        "sampler_offset_max_mv": max(abs(sampler["rising_v"][name] + sampler["falling_v"][name]) / 2
                                     for name in SAMPLER_NAMES) * 1e3,
        "sampler_memory_max_mv": worst_memory(sampler) * 1e3,
        "sampler_aperture_ps": sampler["aperture_s"] * 1e12,
        "bbpd_latency_e0_ps": latency["e0_s"] * 1e12,
        "bbpd_latency_e1_ps": latency["e1_s"] * 1e12,
        "ring_up_pct": (ring["up_ratio"] - 1) * 100,
        "ring_dn_pct": (ring["dn_ratio"] - 1) * 100,
    })
    figures.update(threshold_figures(sampler, monitor_measured))
    return params, params_path, figures, probe_state


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
def model_job(job, task, params_path, mode, extra):
    arguments = [("params", params_path), ("mode", mode)] + list(extra)
    return job.timed("model", task, run_tool_status, "datcor_model", arguments)


def require(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{where} printed no {', '.join(missing)}")


def model_runs(pool, params_path):
    jitter = [("sj", f"{SJ_UIPP},{SJ_HZ:g}"), ("rj", RJ_UI_RMS), ("seed", SEED)]
    plans = [
        ("lock", "lock", [("seed", SEED)]),
        (f"track {TRACK_PPM:+d} ppm", "track", [("bits", TRACK_BITS), ("ppm", TRACK_PPM)] + jitter),
        (f"track {-TRACK_PPM:+d} ppm", "track", [("bits", TRACK_BITS), ("ppm", -TRACK_PPM)] + jitter),
        ("tolerance", "tolerance", [("step-bits", STEP_BITS)] + jitter),
        ("eye", "eye", [("seed", SEED)]),
    ]
    futures = {task: pool.submit(model_job, task, params_path, mode, extra) for task, mode, extra in plans}
    runs = {task: pool.result(future) for task, future in futures.items()}

    # A lane that does not lock is a figure, not a crash: the lock time of a
    # failed run is its time-out, and the runs that need a lock print nothing.
    lock, status, message = runs["lock"]
    require(lock, ["band", "fine", "integ", "lock_time_us", "lock_time_nominal_us", "lock_runs",
                   "lock_failures"], "lock")
    if lock["lock_runs"] < 1:
        raise BenchError("the model made no lock run")
    nominal_locked = status == 0
    if not nominal_locked:
        progress("model", "lock: the nominal lane did not lock" + (f" ({message})" if message else ""))
    figures = {
        "lock_time_us": max(lock["lock_time_us"], lock["lock_time_nominal_us"]),
        "lock_time_nominal_us": lock["lock_time_nominal_us"],
        "lock_runs": lock["lock_runs"],
        "lock_failures": lock["lock_failures"],
        "lock_nominal_locked": 1 if nominal_locked else 0,
    }

    tracks = []
    for ppm in (TRACK_PPM, -TRACK_PPM):
        track, status, message = runs[f"track {ppm:+d} ppm"]
        if status != 0:
            progress("model", f"track {ppm:+d} ppm gave no figures: {message}")
            continue
        require(track, ["errors", "tracked_bits", "sj_uipp", "rj_ui_rms"], "track")
        figures[f"errors_{'plus' if ppm > 0 else 'minus'}_{abs(ppm)}ppm"] = track["errors"]
        tracks.append(track)
    if len(tracks) == 2:
        figures.update({
            "tracked_bits": min(track["tracked_bits"] for track in tracks),
            "sj_uipp": min(track["sj_uipp"] for track in tracks),
            "rj_ui_rms": min(track["rj_ui_rms"] for track in tracks),
        })

    tolerance, status, message = runs["tolerance"]
    if status != 0:
        raise BenchError(f"datcor_model tolerance failed ({status}): {message}")
    require(tolerance, ["jitter_tolerance_uipp"], "tolerance")
    figures["jitter_tolerance_uipp"] = tolerance["jitter_tolerance_uipp"]
    figures.update({"band": lock["band"], "fine": lock["fine"], "integ": lock["integ"]})

    eye, status, message = runs["eye"]
    require(eye, ["eye_width_ui", "eye_height_mv", "eye_centre_s", "band", "fine", "integ", "locked"], "eye")
    figures.update({
        "model_eye_width_ui": eye["eye_width_ui"],
        "model_eye_height_mv": eye["eye_height_mv"],
        "model_eye_centre_s": eye["eye_centre_s"],
        "eye_band": eye["band"],
        "eye_fine": eye["fine"],
        "eye_integ": eye["integ"],
    })
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def cpu_figures(pool, started):
    # CPU and ngspice runs summed over a stage's jobs, wall time from the
    # first start to the last end
    stages = {}
    for entry in pool.entries:
        stage = stages.setdefault(entry["stage"], {"cpu_s": 0.0, "runs": 0, "start": entry["start"],
                                                   "end": entry["end"], "jobs": 0})
        stage["cpu_s"] += entry["cpu_s"]
        stage["runs"] += entry["runs"]
        stage["jobs"] += 1
        stage["start"] = min(stage["start"], entry["start"])
        stage["end"] = max(stage["end"], entry["end"])
    figures = {"ngspice_runs": sum(stage["runs"] for stage in stages.values())}
    for name, stage in stages.items():
        key = name.replace(" ", "_").replace("-", "_")
        figures[f"cpu_{key}_s"] = stage["cpu_s"]
        figures[f"wall_{key}_s"] = stage["end"] - stage["start"]
        progress("cpu", f"{name}: {stage['cpu_s']:.1f} s in {stage['runs']} ngspice runs and "
                        f"{stage['jobs']} jobs, {stage['end'] - stage['start']:.1f} s wall")
    figures["cpu_total_s"] = sum(stage["cpu_s"] for stage in stages.values())
    figures["wall_total_s"] = time.time() - started
    progress("cpu", f"total: {figures['cpu_total_s']:.1f} s on {pool.jobs} jobs, "
                    f"{figures['wall_total_s']:.1f} s wall")
    return figures


# ----------------------------------------------------------------------------
# Lane stage
# ----------------------------------------------------------------------------
def bits_of(value, width):
    return [(value >> index) & 1 for index in range(width)]


def code_sources(corner, band, fine, integ):
    lines = []
    for prefix, value, width in (("band", band, 5), ("fine", fine, 8), ("integ", integ, 6),
                                 ("mon", MONITOR_LANE_CODE, 6)):
        for index, bit in enumerate(bits_of(value, width)):
            lines.append(f"V{prefix}{index} {prefix}{index} 0 {bit * corner.vdd:.4f}")
    return lines


def ring_start_lines():
    # A ring at its symmetric operating point never starts, so the first
    # stage is pulled apart.
    return [".ic v(xlane.ph0)=0 v(xlane.ph4)={vdd}"]


def lane_run(corner, runner, name, codes, pd_en, bits, vppd, initial):
    folder = corner.folder_for(name)
    sent = folder / "sent_bits"
    source = folder / "source.spice"
    figures = measure("prbs_pwl", order=PRBS_ORDER, seed=PRBS_SEED, bits=bits, ui=UI,
                      edge=EDGE_S, vppd=vppd, vcm=DRIVER_VCM, delay=FIRST_BIT_S,
                      out_bits=sent, out_pwl=source)
    stop = FIRST_BIT_S + (bits + 2) * UI
    setup = corner.includes(channel=True) + [
        f".include {ROOT / 'spice' / 'lane.spice'}",
        f".include {source}",
        f".csparam lane_stop = {stop:.6g}",
        f"Vpd_en pd_en 0 {pd_en * corner.vdd:.4f}",
    ] + code_sources(corner, *codes) + initial
    run = {"bits": bits, "pd_en": pd_en, "first_bit_s": figures["first_bit_s"], "stop_s": stop,
           "vdd": corner.vdd}
    (folder / "lane_run.json").write_text(json.dumps(run, indent=1) + "\n")
    progress("lane", f"{name}: {bits} bits, {stop * 1e9:.0f} ns simulated")
    runner.ngspice("lane.spice", folder, setup)
    return folder, sent, figures["first_bit_s"], stop


def integ_ratio(ring, integ):
    # integ is linear in its code, so a code outside the measured ones is
    # read along the nearest segment, as the model reads it.
    codes, ratios = ring["integ_codes"], ring["integ_ratio"]
    if len(codes) < 2 or len(codes) != len(ratios) or not 0 <= integ <= 63:
        raise BenchError(f"integ code {integ} can't be read from the ring table")
    index = max([0] + [i for i in range(len(codes) - 1) if codes[i] <= integ])
    share = (integ - codes[index]) / (codes[index + 1] - codes[index])
    return ratios[index] + share * (ratios[index + 1] - ratios[index])


def vote_counts(wave, half, start, stop):
    # One vote a ck0 period, read half a period after the edge that
    # registers it.
    up, dn = wave.column("v(xlane.up)"), wave.column("v(xlane.dn)")
    edges = wave.crossings(wave.column("v(xlane.ck0)"), half, True, start, stop)
    if len(edges) < 10:
        raise BenchError("too few ck0 edges in the settling window")
    counts = {"up": 0, "dn": 0}
    for edge in edges:
        at = edge + CLOCK_PERIOD / 2
        if wave.at(up, at) > half:
            counts["up"] += 1
        if wave.at(dn, at) > half:
            counts["dn"] += 1
    return counts, len(edges)


def unit_phase(value):
    return (value + 0.5) % 1.0 - 0.5


def drift_side(free_hz):
    # Sign of the free ring's phase drift against the data, late positive.
    # A fast ring's edges come earlier every period.
    if not (math.isfinite(free_hz) and 0.5 * TARGET_HZ < free_hz < 2 * TARGET_HZ):
        raise BenchError(f"free ring frequency {free_hz} Hz can't be read")
    return -1.0 if free_hz > TARGET_HZ else 1.0


def free_drift_ui(free_hz, periods):
    return -2.0 * (free_hz / TARGET_HZ - 1) * periods


def start_offset(start_error_ui, side):
    # Start phase error signed toward the drift side, so a start on the side
    # that the free ring drifts back from reads negative.
    if side not in (-1.0, 1.0) or not math.isfinite(start_error_ui) or abs(start_error_ui) > 0.5:
        raise BenchError(f"start phase error {start_error_ui} on side {side} can't be read")
    return start_error_ui * side


def votes_toward_centre(votes, start_error_ui):
    # up speeds the ring, so it pulls a late clock toward the centre
    up, dn = votes.get("up"), votes.get("dn")
    if not all(isinstance(count, int) and count >= 0 for count in (up, dn)):
        raise BenchError(f"vote counts {votes} can't be read")
    if not math.isfinite(start_error_ui) or start_error_ui == 0:
        raise BenchError(f"start phase error {start_error_ui} gives no side to pull toward")
    return up - dn if start_error_ui > 0 else dn - up


def centre_error(model_centre_s, transistor_latency_ui):
    # model against transistors, modulo one UI, positive when the model is late
    if not (math.isfinite(model_centre_s) and math.isfinite(transistor_latency_ui)):
        raise BenchError("an eye centre is missing")
    return unit_phase(model_centre_s / UI - transistor_latency_ui)


def ring_check_job(job, corner, codes):
    def run():
        import ring_runs

        job.runner.runs += 1
        point = ring_point(codes[0], codes[1], integ=codes[2])
        return ring_runs.measure(corner.folder_for("ring_check"), corner.header, corner.netlist,
                                 corner.vdd, [point], clocks=False)[0]

    return job.timed("ring check", f"band {codes[0]}, fine {codes[1]}, integ {codes[2]}", run)


def check_figures(folder, sent, first_bit, stop, vdd):
    half = vdd / 2
    wave_path = folder / "lane_wave"
    free = measure("ring_freq", wave=wave_path, name="v(xlane.ck0)", vth=half,
                   **{"from": CHECK_SETTLE_S})
    edges = measure("clocks", wave=wave_path,
                    names="v(xlane.ck0),v(xlane.ck90),v(xlane.ck180),v(xlane.ck270)",
                    vth=half, **{"from": CHECK_SETTLE_S, "to": stop - UI})
    eye = measure("eye", wave=wave_path, pos="v(xlane.sum_p)", neg="v(xlane.sum_n)", ui=UI, bits=sent,
                  first_bit=first_bit, **{"from": first_bit + EYE_SKIP_BITS * UI, "to": stop - UI})
    plate = measure("swing", wave=wave_path, pos="v(plate_p)", neg="v(plate_n)",
                    **{"from": first_bit + EYE_SKIP_BITS * UI, "to": stop - UI})
    return {"folder": folder, "first_bit": first_bit, "free_hz": free["frequency_mhz"] * 1e6,
            "edges": edges, "eye": eye, "plate": plate}


def check_job(job, corner, codes):
    # ring free, pd_en low
    def run():
        folder, sent, first_bit, stop = lane_run(corner, job.runner, "check", codes, 0, CHECK_BITS,
                                                 DRIVER_VPPD, ring_start_lines())
        return check_figures(folder, sent, first_bit, stop, corner.vdd)

    return job.timed("check run", f"{CHECK_BITS} bits", run)


def pilot_error(folder, first_bit, stop, centre, vdd):
    at = first_bit + centre + START_BIT * UI
    if at > stop - UI:
        raise BenchError("the pilot run stops before the start bit's eye centre")
    return measure("phase_error", wave=folder / "lane_wave", clocks="v(xlane.ck0),v(xlane.ck180)",
                   vth=vdd / 2, centre=at, ui=UI)["phase_error_ui"]


def pilot_job(job, corner, codes, vppd, initial, centre):
    # the lane deck itself, stopped a few bits past the start
    def run():
        bits = START_BIT + PILOT_EXTRA_BITS
        folder, _, first_bit, stop = lane_run(corner, job.runner, "pilot", codes, 1, bits, vppd, initial)
        return pilot_error(folder, first_bit, stop, centre, corner.vdd)

    return job.timed("pilot run", f"{START_BIT + PILOT_EXTRA_BITS} bits", run)


def capture_time(rise, target):
    # A state taken at the capture time puts a ck0 or ck180 edge at target.
    return CHECK_SETTLE_S + ((rise - target) - CHECK_SETTLE_S) % UI


def ring_state(corner, check, capture, name):
    state = corner.folder / f"{name}.spice"
    measure("state_at", wave=check["folder"] / "lane_state", time=capture, nodes=",".join(RING_STATE_NODES),
            prefix="", out=state)
    return state.read_text().splitlines()


def lane_figures(folder, sent, first_bit, stop, vdd, plate_pulse_mvppd=None):
    half = vdd / 2
    wave_path = folder / "lane_wave"
    probe = measure("eye", wave=wave_path, pos="v(xlane.sum_p)", neg="v(xlane.sum_n)", ui=UI, bits=sent,
                    first_bit=first_bit, **{"from": first_bit + EYE_SKIP_BITS * UI, "to": stop - UI})
    latency = probe["latency_ui"]
    window_start = first_bit + (SETTLE_BITS + latency - 0.5) * UI
    window_end = first_bit + (SETTLE_BITS + COMPARED_BITS + latency + 0.5) * UI
    if window_end > stop:
        raise BenchError("the compared window runs past the end of the lane run")
    eye = measure("eye", wave=wave_path, pos="v(xlane.sum_p)", neg="v(xlane.sum_n)", ui=UI, bits=sent,
                  first_bit=first_bit, **{"from": window_start, "to": window_end})
    streams = {}
    for stream in ("d0", "d1"):
        streams[stream] = folder / f"{stream}_bits"
        measure("sample_bits", wave=wave_path, clock="v(div4)", vth=half, delay=2 * UI,
                signals=",".join(f"v({stream}q{index})" for index in range(4)),
                out=streams[stream], **{"from": 0})
    result = measure("compare", d0=streams["d0"], d1=streams["d1"], sent=sent,
                     skip=SETTLE_BITS, count=COMPARED_BITS)
    energy = measure("energy", wave=wave_path, current="i(vvdd)", vdd=vdd, bits=COMPARED_BITS,
                     **{"from": window_start + 0.5 * UI, "to": window_end - 0.5 * UI})
    clocks = measure("clocks", wave=wave_path,
                     names="v(xlane.ck0),v(xlane.ck90),v(xlane.ck180),v(xlane.ck270)",
                     vth=half, **{"from": window_start, "to": window_end})
    phase = measure("phase_error", wave=wave_path, clocks="v(xlane.ck0),v(xlane.ck180)", vth=half,
                    centre=first_bit + (SETTLE_BITS + eye["latency_ui"]) * UI, ui=UI)
    start_phase = measure("phase_error", wave=wave_path, clocks="v(xlane.ck0),v(xlane.ck180)", vth=half,
                          centre=first_bit + (START_BIT + eye["latency_ui"]) * UI, ui=UI)
    plate = measure("swing", wave=wave_path, pos="v(plate_p)", neg="v(plate_n)",
                    **{"from": window_start, "to": window_end})
    if plate_pulse_mvppd is not None and \
            abs(plate["swing_mvppd"] / plate_pulse_mvppd - 1) > PLATE_TOLERANCE:
        raise BenchError(f"plate pulses of {plate['swing_mvppd']:.1f} mVppd miss the "
                         f"{plate_pulse_mvppd:g} mVppd asked for")
    votes, periods = vote_counts(Wave(wave_path), half, first_bit + START_BIT * UI,
                                 first_bit + (SETTLE_BITS + latency) * UI)
    return {"result": result, "eye": eye, "energy": energy, "clocks": clocks, "phase": phase,
            "start_phase": start_phase, "plate": plate, "votes": votes, "periods": periods}


def lane_job(job, corner, codes, vppd, initial):
    def run():
        folder, sent, first_bit, stop = lane_run(corner, job.runner, "lane", codes, 1, LANE_BITS, vppd,
                                                 initial)
        return lane_figures(folder, sent, first_bit, stop, corner.vdd, corner.plate_pulse_mvppd)

    return job.timed("lane run", f"{LANE_BITS} bits", run)


def lane_codes(pool, corner, params, params_path, probe_state, seed):
    # Each run of the model that stops at a code the table lacks has that
    # code run and tries again.
    measured, probes = probe_state
    grid_bands, asked_bands = set(), set()
    run_points = 0
    for _ in range(LANE_RING_REQUESTS):
        predicted, status, message = pool.result(
            pool.submit(model_job, "eye", params_path, "eye", [("seed", seed)]))
        asked = missing_ring_point(message) if status != 0 else None
        if asked is None:
            return predicted, status, message, run_points
        points, grid = ring_request(measured, grid_bands, asked_bands, *asked)
        asked_bands.add(asked[0])
        results = gather_ring(pool, points, [(list(range(len(points))), pool.submit(
            lane_ring_job, corner, f"ring_{asked[0]}_{asked[1]}", points))])
        for point, result in zip(points, results):
            measured[(point["band"], point["fine"])] = result["freq_hz"]
        if grid:
            grid_bands.add(asked[0])
        run_points += len(points)
        progress("ring tables", f"band {asked[0]}, fine {asked[1]} asked for, {len(points)} points run")
        params["ring"] = partial_ring(measured, grid_bands, probes)
        params_path.write_text(json.dumps(params, indent=1) + "\n")
    raise BenchError(f"the model still asked for ring codes after {LANE_RING_REQUESTS} runs")


def bench_lane(options, pool):
    corner = Corner()
    started = time.time()

    # The block figures are the model bench's, so only params.json and the
    # table's size are kept. No lane row reads the monitor or the table's
    # off-grid checks.
    params, params_path, block_figures, probe_state = block_runs(corner, pool, False, path=True)

    # codes and eye centre from the model, the ring run as the lock asks
    predicted, status, message, ring_points = lane_codes(pool, corner, params, params_path, probe_state,
                                                         options.seed)
    require(predicted, ["eye_width_ui", "eye_height_mv", "eye_centre_s", "band", "fine", "integ", "locked"],
            "eye")
    if predicted["locked"] != 1 or status != 0:
        raise BenchError(f"the model did not lock, so it hands over no codes ({message})")
    codes = tuple(int(predicted[name]) for name in ("band", "fine", "integ"))
    table_hz = table_frequency(params["ring"], codes[0], codes[1]) * integ_ratio(params["ring"], codes[2])

    # ring alone at the handed-over codes, beside the check run
    ring_future = pool.submit(ring_check_job, corner, codes)
    check = pool.result(pool.submit(check_job, corner, codes))
    free_hz, edges, check_eye, plate = check["free_hz"], check["edges"], check["eye"], check["plate"]

    # With pd_en low the ring ignores the data, so the check run is not
    # repeated after the driver is scaled for the stretch case.
    vppd = DRIVER_VPPD
    if corner.plate_pulse_mvppd is not None:
        vppd = DRIVER_VPPD * corner.plate_pulse_mvppd / plate["swing_mvppd"]

    # Start 0.15 UI from the transistor eye centre of the check run, on the
    # side toward which the free ring drifts, so a dead detector leaves the
    # phase moving away. The model's centre lay 0.09 to 0.16 UI off and
    # brought the start back near the centre.
    side = drift_side(free_hz)
    first_bit = check["first_bit"]
    centre = check_eye["latency_ui"] * UI
    rise = edges["ck0_first_rise_s"]
    capture = capture_time(rise, first_bit + centre + side * START_OFFSET_UI * UI)
    initial = ring_state(corner, check, capture, "ring_pilot_state")

    # The detector's flops leave the operating point with up asserted for
    # the first two periods, which took 0.06 UI off the start at ss before
    # any data arrived. A short pilot run of the same deck shows where the
    # start lands, and the capture moves by the difference.
    pilot_error = pool.result(pool.submit(pilot_job, corner, codes, vppd, initial, centre))
    shift = unit_phase(side * START_OFFSET_UI - pilot_error)
    capture = capture_time(rise, first_bit + centre + (side * START_OFFSET_UI + shift) * UI)
    initial = ring_state(corner, check, capture, "ring_state")

    # lane run
    lane = pool.result(pool.submit(lane_job, corner, codes, vppd, initial))
    ring_hz = pool.result(ring_future)["freq_hz"]

    eye = lane["eye"]
    width_error = abs(predicted["eye_width_ui"] - eye["eye_width_ui"]) / eye["eye_width_ui"] * 100
    start_error = lane["start_phase"]["phase_error_ui"]
    figures = {
        "errors": lane["result"]["errors"],
        "compared_bits": lane["result"]["compared_bits"],
        "latency_bits": lane["result"]["latency_bits"],
        "summer_eye_width_ui": eye["eye_width_ui"],
        "summer_eye_height_mv": eye["eye_height_mv"],
        "model_eye_width_ui": predicted["eye_width_ui"],
        "model_eye_height_mv": predicted["eye_height_mv"],
        "eye_width_error_pct": width_error,
        "eye_centre_error_ui": centre_error(predicted["eye_centre_s"], check_eye["latency_ui"]),
        "model_eye_centre_ui": predicted["eye_centre_s"] / UI,
        "check_eye_centre_ui": check_eye["latency_ui"],
        "energy_pj_per_bit": lane["energy"]["energy_pj_per_bit"],
        "supply_ma": lane["energy"]["supply_ma"],
        "phase_error_ui": lane["phase"]["phase_error_ui"],
        "pilot_start_error_ui": pilot_error,
        "start_shift_ui": shift,
        "start_phase_error_ui": start_error,
        "start_side": side,
        "start_offset_ui": start_offset(start_error, side),
        "up_count": lane["votes"]["up"],
        "dn_count": lane["votes"]["dn"],
        "votes_toward_centre": votes_toward_centre(lane["votes"], start_error),
        "settling_periods": lane["periods"],
        "free_drift_ui": free_drift_ui(free_hz, lane["periods"]),
        "ring_error_pct": (ring_hz / table_hz - 1) * 100,
        "ring_table_mhz": table_hz / 1e6,
        "ring_check_mhz": ring_hz / 1e6,
        "ring_lane_mhz": free_hz / 1e6,
        "ring_table_points": block_figures["ring_table_points"] + ring_points,
        "band": codes[0],
        "fine": codes[1],
        "integ": codes[2],
        "quadrature_error_ui": lane["clocks"]["quadrature_error_ui"],
        "duty_pct": lane["clocks"]["duty_pct"],
        "quadrature_error_free_ui": edges["quadrature_error_ui"],
        "duty_free_pct": edges["duty_pct"],
        "plate_pulse_mvppd": lane["plate"]["swing_mvppd"],
        "driver_vppd": vppd,
    }
    pool.close()
    figures.update(cpu_figures(pool, started))
    print_figures(figures)


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------
def bench_model(options, pool):
    corner = Corner()
    started = time.time()
    # The monitor's codes matter only to the margin scan.
    params, params_path, figures, _ = block_runs(corner, pool, options.scan is not None)

    if options.custom:
        extra = [("seed", options.seed)]
        if options.bits is not None:
            extra.append(("bits", options.bits))
        if options.ppm is not None:
            extra.append(("ppm", options.ppm))
        if options.sj is not None:
            extra.append(("sj", options.sj))
        if options.rj is not None:
            extra.append(("rj", options.rj))
        if options.scan is not None:
            extra.append(("scan", options.scan))
        if options.step_bits is not None:
            extra.append(("step-bits", options.step_bits))
        found, status, message = pool.result(pool.submit(model_job, "all", params_path, "all", extra))
        if status != 0:
            raise BenchError(f"datcor_model failed ({status}): {message}")
        figures.update(found)
    else:
        figures.update(model_runs(pool, params_path))
    pool.close()
    figures.update(cpu_figures(pool, started))
    print_figures(figures)


# ----------------------------------------------------------------------------
# Self-test of the job plan and the CPU sums
# ----------------------------------------------------------------------------
class FakePool:
    jobs = 2

    def __init__(self, entries):
        self.entries = entries

    def result(self, future):
        return future


def self_test():
    failures = []

    # every ring point in exactly one session, the slow bands in long ones
    grid, probe, checks = ring_plan()
    points = grid + probe + checks
    sessions = ring_sessions(points, 11e-9)
    placed = sorted(index for _, indices, _ in sessions for index in indices)
    if placed != list(range(len(points))):
        failures.append("the ring sessions do not hold every point once")
    for name, indices, stop in sessions:
        slow = {points[index]["band"] < RING_SLOW_BANDS for index in indices}
        if len(indices) > RING_SESSION_POINTS or len(slow) != 1:
            failures.append(f"session {name} mixes bands or holds {len(indices)} points")
        elif (stop == RING_SLOW_STOP_S) != slow.pop():
            failures.append(f"session {name} has the wrong stop time")

    # CPU summed over a stage's jobs, wall from first start to last end
    entries = [{"stage": "ring tables", "task": "b", "cpu_s": 30.0, "runs": 1, "start": 110.0, "end": 150.0},
               {"stage": "ring tables", "task": "a", "cpu_s": 20.0, "runs": 2, "start": 100.0, "end": 120.0},
               {"stage": "model", "task": "eye", "cpu_s": 1.0, "runs": 0, "start": 150.0, "end": 151.0}]
    figures = cpu_figures(FakePool(entries), time.time())
    expected = {"cpu_ring_tables_s": 50.0, "wall_ring_tables_s": 50.0, "cpu_model_s": 1.0,
                "ngspice_runs": 3, "cpu_total_s": 51.0}
    for name, value in expected.items():
        if abs(figures.get(name, -1) - value) > 1e-9:
            failures.append(f"{name} is {figures.get(name)} for {value}")

    # offset loop held through the preamp sweep, and a wave without it
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "preamp_dc"
        path.write_text("v-sweep v(pre_p) v(pre_n) v(xpreamp.fb_p) v(xpreamp.fb_n)\n"
                        "-0.4 1.4 1.8 1.5000 1.4900\n0.0 1.6 1.6 1.5004 1.4900\n0.4 1.8 1.4 1.5000 1.4906\n")
        if abs(loop_hold_spread(Wave(path)) - 1.0e-3) > 1e-9:
            failures.append("loop_hold_spread does not read the filter's swing")
        path.write_text("v-sweep v(pre_p) v(pre_n)\n-0.4 1.4 1.8\n0.4 1.8 1.4\n")
        try:
            loop_hold_spread(Wave(path))
            failures.append("loop_hold_spread passes a sweep without the filter nodes")
        except BenchError:
            pass

    # two codes each way read bilinearly
    ring = {"bands": [0, 4], "band_steps": [], "fines": [0, 100], "freq_hz": [[100.0, 200.0], [300.0, 500.0]]}
    if abs(table_frequency(ring, 1, 50) - (0.75 * 150.0 + 0.25 * 400.0)) > 1e-9:
        failures.append("table_frequency does not read a two-code grid bilinearly")

    # A cubic over fine and a parabola over band in each segment come back
    # exactly, and the upper segment, 10% higher, never enters the lower one.
    def known(band, fine):
        level = 700e6 + 4e6 * band + 0.2e6 * band * band
        return (1.1 if band >= 8 else 1.0) * level * (1 + 4e-4 * fine - 1e-6 * fine * fine + 2e-9 * fine ** 3)

    ring = {"bands": [0, 4, 7, 8, 11, 15], "band_steps": [8], "fines": [0, 85, 170, 255]}
    ring["freq_hz"] = [[known(band, fine) for fine in ring["fines"]] for band in ring["bands"]]
    for band, fine in ((5, 212), (7, 42), (8, 127), (13, 200), (2, 0)):
        if abs(table_frequency(ring, band, fine) / known(band, fine) - 1) > 1e-12:
            failures.append(f"table_frequency misreads band {band} and fine {fine}")
    joined = dict(ring, band_steps=[])
    if abs(table_frequency(joined, 6, 100) / known(6, 100) - 1) < 0.01:
        failures.append("the band step does not separate the segments")
    if abs(bend_reading([0, 100, 200], [4.0, 1.0, 4.0], 50) - 1.75) > 1e-12:
        failures.append("bend_reading does not read three codes as a parabola")

    # missing, short or outside
    for broken, text in ((dict(ring, band_steps=None), "no band_steps"),
                         ({key: value for key, value in ring.items() if key != "band_steps"}, "no band_steps"),
                         (dict(ring, freq_hz=ring["freq_hz"][:-1]), "one row a band"),
                         (dict(ring, freq_hz=[row[:-1] for row in ring["freq_hz"]]), "differ in number")):
        try:
            table_frequency(broken, 5, 100)
            failures.append(f"a ring table with {text} was read")
        except BenchError:
            pass
    for band, fine in ((16, 100), (5, 256), (-1, 0)):
        try:
            table_frequency(ring, band, fine)
            failures.append(f"codes {band}, {fine} outside the grid were read")
        except BenchError:
            pass
    failures += ring_path_self_test()

    # detector latency, each half its own, up and dn apart by 20 ps
    def vote_times(e0_s, e1_s, skew=10e-12):
        clock = [clock_source_edge(cycle) + 25e-12 for cycle in range(VOTE_CYCLES + 1)]
        up, dn = [], []
        for half, cycle, kind in expected_votes():
            delay = (e0_s if half == "e0" else e1_s) + (skew if kind == "up" else -skew)
            (up if kind == "up" else dn).append(clock[cycle] + delay)
        return clock, up, dn

    clock, up, dn = vote_times(0.75e-9, 2.2e-9)
    latency = detector_latency(clock, up, dn)
    if abs(latency["e0_s"] - 0.75e-9) > 1e-15 or abs(latency["e1_s"] - 2.2e-9) > 1e-15:
        failures.append(f"detector_latency reads {latency} for 0.75 and 2.2 ns")
    latency = detector_latency(*vote_times(2.2e-9, 0.75e-9))
    if abs(latency["e0_s"] - 2.2e-9) > 1e-15 or abs(latency["e1_s"] - 0.75e-9) > 1e-15:
        failures.append(f"detector_latency reads {latency} for 2.2 and 0.75 ns")
    for broken, text in (((clock, dn, up), "up and dn swapped"),
                         ((clock, up[1:], dn), "an up vote missing"),
                         ((clock, up, dn + [dn[-1] + CLOCK_PERIOD]), "an extra dn vote"),
                         ((clock, up + [dn[0] + CLOCK_PERIOD / 2], dn), "an extra up vote between"),
                         (([], up, dn), "no clock"),
                         ((clock[:5], up, dn), "the clock stopped"),
                         (vote_times(0.75e-9, 3.0e-9), "a latency beyond two periods")):
        try:
            detector_latency(*broken)
            failures.append(f"detector_latency passes {text}")
        except BenchError:
            pass

    # the same through a wave, and a wave without dn
    def digital(times, end):
        rows = [(0.0, 0.0)]
        for t in sorted(times):
            rows += [(t - 10e-12, 0.0), (t + 10e-12, 1.8), (t + 300e-12, 1.8), (t + 320e-12, 0.0)]
        return rows + [(end, 0.0)]

    stop = clock_source_edge(VOTE_CYCLES)
    end = max(clock + up + dn) + 1e-9
    signals = {"v(clk)": digital(clock, end), "v(up)": digital(up, end), "v(dn)": digital(dn, end)}
    scale = sorted({t for rows in signals.values() for t, _ in rows})
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "bbpd_wave"
        for names in (["v(clk)", "v(up)", "v(dn)"], ["v(clk)", "v(up)"]):
            lines = [" ".join(["time"] + names)]
            for t in scale:
                values = [interpolate([s for s, _ in signals[name]], [v for _, v in signals[name]], t)
                          for name in names]
                lines.append(" ".join(f"{value:.15g}" for value in [t] + values))
            path.write_text("\n".join(lines) + "\n")
            try:
                latency = detector_latency(*detector_crossings(Wave(path), 0.9, stop))
                if "v(dn)" not in names:
                    failures.append("detector_crossings reads a wave without v(dn)")
                elif abs(latency["e0_s"] - 0.75e-9) > 1e-15 or abs(latency["e1_s"] - 2.2e-9) > 1e-15:
                    failures.append(f"the detector wave reads {latency} for 0.75 and 2.2 ns")
            except BenchError as error:
                if "v(dn)" in names:
                    failures.append(f"the detector wave fails: {error}")

    # lane start: drift side, offset toward it, votes toward the centre
    if drift_side(TARGET_HZ * 1.001) != -1.0 or drift_side(TARGET_HZ * 0.999) != 1.0:
        failures.append("drift_side does not put a fast ring early and a slow one late")
    if abs(free_drift_ui(TARGET_HZ * 1.001, 30) + 0.06) > 1e-12:
        failures.append("free_drift_ui does not read 0.1% fast over 30 periods as 0.06 UI early")
    for error, side, expected in ((0.15, 1.0, 0.15), (-0.15, -1.0, 0.15), (0.07, -1.0, -0.07),
                                  (-0.13, 1.0, -0.13)):
        if abs(start_offset(error, side) - expected) > 1e-12:
            failures.append(f"start_offset reads {error} UI on side {side} as {start_offset(error, side)}")
    for votes, error, expected in (({"up": 13, "dn": 3}, 0.15, 10), ({"up": 13, "dn": 3}, -0.15, -10),
                                   ({"up": 3, "dn": 13}, -0.15, 10), ({"up": 3, "dn": 13}, 0.15, -10)):
        if votes_toward_centre(votes, error) != expected:
            failures.append(f"votes_toward_centre reads {votes} from {error} UI as "
                            f"{votes_toward_centre(votes, error)}")
    if abs(centre_error(3.30 * UI, 3.15) - 0.15) > 1e-9 or abs(centre_error(3.15 * UI, 3.30) + 0.15) > 1e-9:
        failures.append("centre_error does not give the model's lead or lag with its sign")
    if abs(centre_error(4.05 * UI, 2.95) - 0.1) > 1e-9:
        failures.append("centre_error does not fold a whole UI")
    # the captured state puts an edge at the target, a later target captured earlier
    for rise, target in ((11.0e-9, 2.7e-9), (10.2e-9, 3.1e-9), (12.3e-9, 2.2e-9)):
        capture = capture_time(rise, target)
        turns = (rise - capture - target) / UI
        if not CHECK_SETTLE_S <= capture < CHECK_SETTLE_S + UI or abs(turns - round(turns)) > 1e-6:
            failures.append(f"capture_time puts no edge at {target} s from a rise at {rise} s")
        later = capture_time(rise, target + 0.1 * UI)
        if abs(unit_phase((capture - later) / UI) - 0.1) > 1e-6:
            failures.append("capture_time does not move the capture earlier for a later target")
    for call, text in ((lambda: drift_side(float("nan")), "a missing frequency"),
                       (lambda: drift_side(TARGET_HZ * 3), "a frequency three times off"),
                       (lambda: start_offset(float("nan"), 1.0), "a missing start error"),
                       (lambda: start_offset(0.15, 0.0), "no side"),
                       (lambda: start_offset(0.8, 1.0), "a start error beyond half a UI"),
                       (lambda: votes_toward_centre({"up": 5}, 0.15), "no dn count"),
                       (lambda: votes_toward_centre({"up": -1, "dn": 2}, 0.15), "a negative count"),
                       (lambda: votes_toward_centre({"up": 5.5, "dn": 2}, 0.15), "a count that is not whole"),
                       (lambda: votes_toward_centre({"up": 5, "dn": 2}, 0.0), "a start at the centre"),
                       (lambda: centre_error(float("nan"), 3.0), "a missing model centre")):
        try:
            call()
            failures.append(f"the lane start passes {text}")
        except BenchError:
            pass

    failures += threshold_self_test()
    for failure in failures:
        print(f"model self-test: {failure}")
    return not failures


def ring_path_self_test():
    failures = []

    # the model's stop at a missing code, and nothing else
    message = "datcor_model: the ring table holds no point at band 17 and fine 100"
    if missing_ring_point(message) != (17, 100) or missing_ring_point("margin scan did not finish") is not None or \
            missing_ring_point("") is not None or missing_ring_point(None) is not None:
        failures.append("missing_ring_point misreads the model's stop")
    try:
        missing_ring_point("the ring table holds no point at band 40 and fine 100")
        failures.append("missing_ring_point passes band 40")
    except BenchError:
        pass

    # one code a band alone, a second code in the band over the grid's fines
    measured = {(0, 0): 5.0e8, RING_PROBE: 7.6e8}
    if ring_request(measured, set(), {0}, 15, FINE_HOLD) != ([ring_point(15, FINE_HOLD)], False):
        failures.append("ring_request does not run the first code of a band alone")
    if ring_request(measured, set(), {0}, RING_PROBE[0], FINE_HOLD) != ([ring_point(RING_PROBE[0], FINE_HOLD)], False):
        failures.append("ring_request takes the probe base for a code that the model asked for")
    measured[(15, FINE_HOLD)] = 7.48e8
    points, grid = ring_request(measured, set(), {0, 15}, 15, 128)
    if not grid or points != [ring_point(15, fine) for fine in RING_FINES]:
        failures.append(f"ring_request reads {points} for a second code in band 15")
    points, grid = ring_request(measured, set(), {16}, 16, 64)
    if not grid or points != [ring_point(16, fine) for fine in RING_FINES if (16, fine) != RING_PROBE]:
        failures.append("ring_request runs the probe base again in its own band")
    for band, fine, grid_bands in ((15, FINE_HOLD, set()), (15, 3, {15}), (32, 0, set()), (3, 256, set()),
                                   (3.0, 0, set()), (True, 0, set()), (3, "0", set())):
        try:
            ring_request(measured, grid_bands, {15}, band, fine)
            failures.append(f"ring_request passes band {band!r} and fine {fine!r} with grid {grid_bands}")
        except BenchError:
            pass

    # the table that the model reads, and its reader
    probes = {("integ", 63): 7.6e8 * 1.006, ("up", 1): 7.6e8 * 1.01, ("dn", 1): 7.6e8 * 0.99}
    for fine, hz in zip(RING_FINES, (7.30e8, 7.51e8, 7.72e8)):
        measured[(15, fine)] = hz
    ring = partial_ring(measured, {15}, probes)
    if ring["bands"] != [15] or ring["freq_hz"] != [[7.30e8, 7.51e8, 7.72e8]] or len(ring["points"]) != 6 or \
            abs(ring["up_ratio"] - 1.01) > 1e-12 or abs(ring["dn_ratio"] - 0.99) > 1e-12 or \
            ring["integ_codes"] != [INTEG_MID, 63] or abs(ring["integ_ratio"][-1] - 1.006) > 1e-12:
        failures.append(f"partial_ring builds {ring}")
    if table_frequency(ring, 15, FINE_HOLD) != 7.48e8 or table_frequency(ring, 0, 0) != 5.0e8 or \
            abs(table_frequency(ring, 15, 128) - 7.51e8) > 1e-3 or not 7.30e8 < table_frequency(ring, 15, 64) < 7.51e8:
        failures.append("table_frequency does not read the partial table's points and band")
    for codes in ((16, 100), (14, 128), (0, 1)):
        try:
            table_frequency(ring, *codes)
            failures.append(f"table_frequency reads {codes} from the partial table")
        except BenchError:
            pass
    start = partial_ring({(0, 0): 5.0e8, RING_PROBE: 7.6e8}, set(), probes)
    if start["bands"] != [] or start["freq_hz"] != [] or len(start["points"]) != 2:
        failures.append("partial_ring does not start from the points alone")
    for broken_measured, broken_bands, broken_probes, text in (
            ({(0, 0): 5.0e8}, set(), probes, "no probe base"),
            (measured, {15, 16}, probes, "a grid band not run"),
            ({}, set(), probes, "no points"),
            (measured, {15}, {key: value for key, value in probes.items() if key != ("up", 1)}, "no up probe")):
        try:
            partial_ring(broken_measured, broken_bands, broken_probes)
            failures.append(f"partial_ring passes {text}")
        except BenchError:
            pass
    try:
        table_frequency(dict(ring, points=[{"band": 14, "freq_hz": 1e9}]), 14, FINE_HOLD)
        failures.append("table_frequency passes a ring point without its fine code")
    except BenchError:
        pass

    # the probes sorted out of their runs
    points = lane_probe_points()
    measured, found = probe_results(points, [{"freq_hz": 7.6e8 + index} for index in range(len(points))])
    if measured != {RING_PROBE: 7.6e8} or found != {("integ", 63): 7.6e8 + 1, ("up", 1): 7.6e8 + 2,
                                                    ("dn", 1): 7.6e8 + 3}:
        failures.append(f"probe_results sorts the probes as {measured} and {found}")
    return failures


def threshold_self_test():
    failures = []

    # a sampler with 7 mV of memory about +1 mV turns over at +4.5 mV going
    # up and at -2.5 mV going down
    up = [level * 1e-3 for level in range(-10, 11)]
    down = list(reversed(up))
    rising = threshold_from_ramp(up, [int(level > 0.0045) for level in up], True)
    falling = threshold_from_ramp(down, [int(level > -0.0025) for level in down], False)
    if abs(rising - 0.0045) > 1e-12 or abs(falling + 0.0025) > 1e-12:
        failures.append(f"threshold_from_ramp reads {rising * 1e3:.2f} and {falling * 1e3:.2f} mV "
                        f"for +4.5 and -2.5 mV")

    # a swapped ramp, one that never or always turns, and a short record
    for levels, decisions, direction, text in (
            (down, [int(level > 0.0045) for level in down], True, "a falling ramp read as rising"),
            (up, [int(level > -0.0025) for level in up], False, "a rising ramp read as falling"),
            (up, [0] * len(up), True, "a ramp that never turns"),
            (up, [1] * len(up), True, "a ramp that starts past the threshold"),
            (up, [int(level > 0.0045) for level in up][:-1], True, "one decision short"),
            ([0.001], [0], True, "a single level")):
        try:
            threshold_from_ramp(levels, decisions, direction)
            failures.append(f"threshold_from_ramp passes {text}")
        except BenchError:
            pass

    # the worst memory whichever sampler holds it
    for first, second in ((0.004, 0.009), (0.009, 0.004)):
        sampler = {"rising_v": {"d0": first, "e0": 0.001, "d1": second, "e1": 0.0},
                   "falling_v": {"d0": 0.0, "e0": -0.002, "d1": 0.0, "e1": -0.001}}
        if abs(worst_memory(sampler) - 0.009) > 1e-12:
            failures.append(f"worst_memory reads {worst_memory(sampler)} for 9 mV")
    figures = threshold_figures({"rising_v": {"d0": 0.004, "e0": 0.001, "d1": 0.002, "e1": 0.0},
                                 "falling_v": {"d0": -0.003, "e0": -0.002, "d1": 0.0, "e1": -0.001}},
                                {16: (-0.11, -0.13)})
    if abs(figures["sampler_d0_falling_mv"] + 3) > 1e-9 or abs(figures["monitor_code16_rising_mv"] + 110) > 1e-9:
        failures.append("threshold_figures misplaces a threshold")

    # monitor pairs read along the ladder, each way its own
    pairs = [[(-0.22 + 0.11 * index, -0.24 + 0.11 * index)] for index in range(len(MONITOR_CODES))]
    rising, falling, measured = monitor_thresholds(FakePool([]), None, pairs)
    if abs(rising[32] - 0.0) > 1e-12 or abs(falling[32] + 0.02) > 1e-12 or len(falling) != 64:
        failures.append(f"monitor_thresholds reads {rising[32]} and {falling[32]} at code 32")
    if abs(rising[8] - (-0.165)) > 1e-12 or measured[63] != pairs[-1][0]:
        failures.append("monitor_thresholds does not read between its codes")
    for broken, text in (([(0.1,)], "a pair missing its falling threshold"),
                         ([(0.1, 0.09)] * 2, "too few codes"),
                         ([(math.nan, 0.0)], "a rising threshold that is not finite")):
        try:
            split_pairs(broken, len(broken) if text != "too few codes" else 5)
            failures.append(f"split_pairs passes {text}")
        except BenchError:
            pass
    broken = [list(pair) for pair in pairs]
    broken[2] = [(0.0, None)]
    try:
        monitor_thresholds(FakePool([]), None, broken)
        failures.append("monitor_thresholds passes a code with no falling threshold")
    except BenchError:
        pass
    return failures


def main():
    parser = argparse.ArgumentParser(prog="model.py")
    parser.add_argument("bench", choices=["model", "lane", "self-test"])
    parser.add_argument("--bits", type=int)
    parser.add_argument("--ppm", type=float)
    parser.add_argument("--sj")
    parser.add_argument("--rj", type=float)
    parser.add_argument("--scan")
    parser.add_argument("--step-bits", type=int)
    parser.add_argument("--seed", type=int, default=SEED)
    # make model passes its arguments through signoff in the environment
    extra = shlex.split(os.environ.get("DATCOR_MODEL_ARGS", ""))
    options = parser.parse_args(sys.argv[1:] + extra)
    options.custom = any(value is not None for value in
                         (options.bits, options.ppm, options.sj, options.rj, options.scan, options.step_bits))
    if options.bench == "self-test":
        sys.exit(0 if self_test() else 1)
    with Pool() as pool:
        if options.bench == "model":
            bench_model(options, pool)
        else:
            bench_lane(options, pool)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
