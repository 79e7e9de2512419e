#!/usr/bin/env python3
# ============================================================================
# model.py  block runs, bench model and transistor lane stage
# ============================================================================

import argparse
import json
import math
import os
import pathlib
import shlex
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
BIN = pathlib.Path(os.environ.get("DATCOR_BIN", ROOT / "build" / "model"))
sys.path.insert(0, str(ROOT / "benches"))
from bench_env import BenchError, child_cpu_s, environment, progress  # noqa: E402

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
RAMP_PEAK_V = 0.09
FLIP_PEAK_V = 0.2
FLIP_TIME_S = 147e-9
SMALL_STEP_V = 0.01
SMALL_TIME_S = 165e-9
STAGES_STOP_S = 171e-9
STEP_UI = 6
LOW_HOLD = (47e-9, 50e-9)
HIGH_HOLD = (95e-9, 98e-9)
RISING_RAMP = (50e-9, 93e-9)
FALLING_RAMP = (98e-9, 141e-9)

SUMMER_STEP_S = 1e-9
SUMMER_STOP_S = 6e-9

CLOCK_DELAY_S = 0.5e-9
CLOCK_EDGE_S = 80e-12
OFFSET_SPAN_V = 0.010
OFFSET_CYCLES = 20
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
# both sides of each step. Between them the frequency bends by up to 0.17%
# against a straight line over 128 fine codes, so fine is taken every 85
# codes. integ is linear in its code, and 32 is the table's own point.
RING_BANDS = [0, 4, 7, 8, 11, 15, 16, 19, 23, 24, 27, 31]
RING_FINES = [0, 85, 170, 255]
RING_INTEG = [63]
INTEG_MID = 32
RING_PROBE = (16, 170)
RING_SLOW_BANDS = 8
RING_SLOW_STOP_S = 15e-9
RING_CHECKS = [(5, 212), (21, 42)]
# The monitor's DAC is a resistor ladder, so five codes measured through the
# monitor and a straight line between them give its 64 thresholds. All 64
# through the monitor cost about ten CPU minutes a corner.
MONITOR_CODES = [0, 16, 32, 48, 63]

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
CHECK_BITS = 54
CHECK_SETTLE_S = 10e-9
EYE_SKIP_BITS = 10
START_OFFSET_UI = 0.15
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
            rows.append([float(field) for field in fields])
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
        with open(log, "w") as stream:
            result = subprocess.run(["ngspice", "-b", target.name], cwd=folder,
                                    stdout=stream, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if result.returncode != 0:
            raise BenchError(f"ngspice exited {result.returncode} on {deck}; see {log}")
        for line in text.splitlines():
            lowered = line.lower()
            if lowered.startswith("error") or "timestep too small" in lowered \
                    or "simulation(s) aborted" in lowered or "no such vector" in lowered:
                raise BenchError(f"ngspice on {deck}: {line.strip()}; see {log}")
        return folder


def run_tool(tool, arguments):
    program = BIN / tool
    if not program.exists():
        raise BenchError(f"{program} is not built")
    argv = [str(program)]
    for key, value in arguments:
        argv += ["--" + key.replace("_", "-")] + ([] if value is None else [str(value)])
    result = subprocess.run(argv, capture_output=True, text=True)
    if result.returncode != 0:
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
    return figures


def measure(tool, **options):
    return run_tool(tool, [(key, value) for key, value in options.items()])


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


def preamp_dc(corner, runner, plate_cm):
    setup = corner.includes() + [f".param plate_cm = {plate_cm:.6g}"]
    folder = runner.ngspice("preamp_dc.spice", corner.folder_for("preamp_dc"), setup)
    wave = Wave(folder / "preamp_dc")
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
    return {"limit_v": limit, "offset_v": offset, "common_v": common, "gain": gain}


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
    hys = wave.difference("v(hys_p)", "v(hys_n)")
    lin = wave.difference("v(lin_p)", "v(lin_n)")
    total = wave.difference("v(sum_p)", "v(sum_n)")
    hys_cm = [(p + n) / 2 for p, n in zip(wave.column("v(hys_p)"), wave.column("v(hys_n)"))]
    lin_cm = [(p + n) / 2 for p, n in zip(wave.column("v(lin_p)"), wave.column("v(lin_n)"))]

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
    base = wave.at(lin, before)
    lin_step = [(value - base) / delta_in
                for value in wave.sampled(lin, SMALL_TIME_S, int((end - SMALL_TIME_S) / WAVE_DT))]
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


def summer(corner, runner, stage):
    setup = corner.includes() + [
        f".param hys_low = {stage['low_v']:.6g}",
        f".param hys_high = {stage['high_v']:.6g}",
        f".param hys_cm = {stage['hys_cm']:.6g}",
        f".param lin_cm = {stage['lin_cm']:.6g}",
        f".param lin_level = {stage['lin_level']:.6g}",
        f".param step_time = {SUMMER_STEP_S}",
        f".csparam summer_stop = {SUMMER_STOP_S}",
    ]
    folder = runner.ngspice("summer.spice", corner.folder_for("summer"), setup)
    wave = Wave(folder / "summer_wave")
    total = wave.difference("v(sum_p)", "v(sum_n)")
    start = wave.at(total, SUMMER_STEP_S - 0.1e-9)
    settled = wave.at(total, SUMMER_STOP_S)
    if not settled - start > 0.05:
        raise BenchError("the summer does not follow the hysteresis step")
    count = int((SUMMER_STOP_S - SUMMER_STEP_S) / WAVE_DT)
    return [(value - start) / (settled - start) for value in wave.sampled(total, SUMMER_STEP_S, count)]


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
    target = 1 if rising else 0
    if not decisions or decisions[0] == target:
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

    offsets = {}
    clocks = {"d0": ("v(ck0)", "v(d0)"), "e0": ("v(ck90)", "v(e0)"), "d1": ("v(ck180)", "v(d1)"),
              "e1": ("v(ck270)", "v(e1)")}
    for name, (clock, output) in clocks.items():
        rises = wave.crossings(wave.column(clock), half, True, OFFSET_START_S, down_end)
        up = [t for t in rises if t <= up_end]
        down = [t for t in rises if t > up_end]
        if len(up) < OFFSET_CYCLES - 2 or len(down) < OFFSET_CYCLES - 2:
            raise BenchError(f"clock {clock} has too few edges in the offset ramps")
        thresholds = []
        for edges_in_ramp, rising in ((up, True), (down, False)):
            levels = [ramp_value(points, t) for t in edges_in_ramp]
            decisions = [1 if wave.at(wave.column(output), t + DECIDE_AFTER_S) > half else 0
                         for t in edges_in_ramp]
            thresholds.append(threshold_from_ramp(levels, decisions, rising))
        offsets[name] = sum(thresholds) / 2

    # The monitor thresholds are taken through the monitor itself, so they
    # hold its offset already.
    offsets["mon"] = 0.0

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
    return {"offset_v": offsets, "aperture_s": aperture}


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


# ck0 edge that takes each vote's last sample as the model groups them: the
# next d0 after the transition
VOTE_EDGES = {"e1": (4, 8), "e0": (11, 13)}


def bbpd_latency(corner, runner):
    half = corner.vdd / 2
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

    clock = wave.crossings(wave.column("v(clk)"), half, True, 0, stop)
    start = clock_source_edge(3)
    up = wave.crossings(wave.column("v(up)"), half, True, start, stop)
    dn = wave.crossings(wave.column("v(dn)"), half, True, start, stop)
    if len(up) != 2 or len(dn) != 2:
        raise BenchError(f"the detector gave {len(up)} up and {len(dn)} dn votes for two of each")
    votes = sorted(up + dn)
    first_is_up = votes[0] in up
    if [vote in up for vote in votes] != [first_is_up, not first_is_up, first_is_up, not first_is_up]:
        raise BenchError("the detector's votes do not alternate as the edge samples do")
    latency = {}
    for half_name, vote_times in (("e1", votes[:2]), ("e0", votes[2:])):
        values = []
        for vote, cycle in zip(vote_times, VOTE_EDGES[half_name]):
            reference = min(clock, key=lambda t: abs(t - clock_source_edge(cycle)))
            values.append(vote - reference)
        latency[half_name] = sum(values) / 2
    if not all(0 < value < 2 * CLOCK_PERIOD for value in latency.values()):
        raise BenchError(f"detector latency out of range: {latency}")

    # The model applies one latency to a vote over d0, e0, d1, e1 and the
    # next d0. The detector registers both halves on the same clock, so the
    # e1 half arrives a period later than the e0 half, and the mean is given.
    return {"latency_s": (latency["e0"] + latency["e1"]) / 2, "e0_s": latency["e0"], "e1_s": latency["e1"]}


# ----------------------------------------------------------------------------
# Ring and monitor, through their own run modules
# ----------------------------------------------------------------------------
def ring_point(band, fine, integ=INTEG_MID, up=0, dn=0):
    return {"band": band, "fine": fine, "integ": integ, "up": up, "dn": dn}


def ring_tables(corner, runner):
    import ring_runs

    grid = [ring_point(band, fine) for band in RING_BANDS for fine in RING_FINES]
    probe = [ring_point(*RING_PROBE, integ=code) for code in RING_INTEG]
    probe += [ring_point(*RING_PROBE, up=1), ring_point(*RING_PROBE, dn=1)]
    checks = [ring_point(*codes) for codes in RING_CHECKS]
    points = grid + probe + checks

    # The lowest bands run near 500 MHz, where the module's own run leaves
    # fewer than three whole periods after its settling time, so they get a
    # longer session of their own.
    slow = [point for point in points if point["band"] < RING_SLOW_BANDS]
    fast = [point for point in points if point["band"] >= RING_SLOW_BANDS]
    default_stop = ring_runs.STOP_S
    found = {}
    for name, group, stop in (("ring_low", slow, max(default_stop, RING_SLOW_STOP_S)),
                              ("ring", fast, default_stop)):
        if not group:
            continue
        progress("ring tables", f"{len(group)} points of {stop * 1e9:g} ns in one ngspice session")
        runner.runs += 1
        ring_runs.STOP_S = stop
        try:
            results = ring_runs.measure(corner.folder_for(name), corner.header, corner.netlist,
                                        corner.vdd, group)
        finally:
            ring_runs.STOP_S = default_stop
        if len(results) != len(group):
            raise BenchError(f"ring runs returned {len(results)} results for {len(group)} points")
        for point, result in zip(group, results):
            found[id(point)] = result
    results = [found[id(point)] for point in points]
    for point, result in zip(points, results):
        if not result.get("freq_hz", 0) > 0:
            raise BenchError(f"ring run at {point} gave no frequency")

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
    nearest = min(table.values(), key=lambda result: abs(result["freq_hz"] - TARGET_HZ))
    ring = {
        "bands": RING_BANDS,
        "fines": RING_FINES,
        "freq_hz": [[table[(band, fine)]["freq_hz"] for fine in RING_FINES] for band in RING_BANDS],
        "integ_codes": sorted(integ),
        "integ_ratio": [integ[code] for code in sorted(integ)],
        "up_ratio": up / base["freq_hz"],
        "dn_ratio": dn / base["freq_hz"],
    }
    clocks = {
        "ck90_ui": nearest["ck90_ui"],
        "ck180_ui": nearest["ck180_ui"],
        "ck270_ui": nearest["ck270_ui"],
        "quadrature_error_ui": nearest["quadrature_error_ui"],
        "duty_pct": nearest["duty_pct"],
    }
    check_error = max(abs(table_frequency(ring, *codes) / result["freq_hz"] - 1) * 100
                      for codes, result in zip(RING_CHECKS, results[-len(checks):]))
    return ring, clocks, check_error


def monitor_thresholds(corner, runner):
    import monitor_runs

    # Each code is searched from scratch in its own session, because the
    # module's guess from its neighbours is made for codes one step apart and
    # ran out of tries across a 16-code gap at ss. A code that still finds no
    # threshold falls back on the full sweep of all 64 codes.
    values = []
    try:
        for code in MONITOR_CODES:
            runner.runs += 1
            values += monitor_runs.thresholds(corner.folder_for(f"monitor_{code}"), corner.header,
                                              corner.netlist, corner.vdd, [code])
    except monitor_runs.MonitorError as error:
        progress("monitor thresholds", f"{error}; sweeping all 64 codes")
        runner.runs += 1
        values = list(monitor_runs.thresholds(corner.folder_for("monitor"), corner.header,
                                              corner.netlist, corner.vdd, list(range(64))))
        if len(values) != 64 or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
            raise BenchError("the monitor runs did not give a threshold for every code")
        return values
    values = list(values)
    if len(values) != len(MONITOR_CODES) or not all(isinstance(v, (int, float)) and math.isfinite(v)
                                                    for v in values):
        raise BenchError("the monitor runs did not give a threshold for every code")
    return ladder_thresholds(MONITOR_CODES, values)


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


def table_frequency(ring, band, fine):
    # Linear in both codes between the grid's neighbours, as the model reads it.
    def bracket(codes, code):
        if code < codes[0] or code > codes[-1]:
            raise BenchError(f"code {code} lies outside the ring grid")
        for index in range(len(codes) - 1):
            if codes[index] <= code <= codes[index + 1]:
                return index, (code - codes[index]) / (codes[index + 1] - codes[index])
        return len(codes) - 2, 1.0

    i, u = bracket(ring["bands"], band)
    j, v = bracket(ring["fines"], fine)
    f = ring["freq_hz"]
    return ((1 - u) * (1 - v) * f[i][j] + u * (1 - v) * f[i + 1][j]
            + (1 - u) * v * f[i][j + 1] + u * v * f[i + 1][j + 1])


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------
def block_runs(corner, runner, stages_cpu):
    figures = {}

    def stage(name, function, *arguments):
        progress(name)
        start, wall = child_cpu_s(), time.time()
        runs = runner.runs
        result = function(*arguments)
        stages_cpu.append((name, child_cpu_s() - start, runner.runs - runs, time.time() - wall))
        progress(name, f"{stages_cpu[-1][1]:.1f} CPU s")
        return result

    pulse_wave, plate_cm = stage("frontend pulse", frontend_pulse, corner, runner)
    preamp = stage("preamp transfer", preamp_dc, corner, runner, plate_cm)
    pulse, plate_peak = plate_to_preamp(pulse_wave, preamp)
    stage_figures = stage("hysteresis and linear stages", stages, corner, runner, preamp)
    summer_step = stage("summer step", summer, corner, runner, stage_figures)
    sampler = stage("samplers", samplers, corner, runner, stage_figures)
    latency = stage("detector latency", bbpd_latency, corner, runner)
    monitor = stage("monitor thresholds", monitor_thresholds, corner, runner)
    ring, clocks, check_error = stage("ring tables", ring_tables, corner, runner)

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
        "monitor": {"threshold_v": monitor},
        "clocks": clocks,
        "ring": ring,
        "bbpd": {"latency_s": latency["latency_s"]},
    }
    path = corner.folder / "params.json"
    path.write_text(json.dumps(params, indent=1) + "\n")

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
        "sampler_offset_max_mv": max(abs(sampler["offset_v"][name]) for name in ("d0", "e0", "d1", "e1")) * 1e3,
        "sampler_aperture_ps": sampler["aperture_s"] * 1e12,
        "bbpd_latency_ps": latency["latency_s"] * 1e12,
        "bbpd_latency_e0_ps": latency["e0_s"] * 1e12,
        "bbpd_latency_e1_ps": latency["e1_s"] * 1e12,
        "ring_table_check_pct": check_error,
        "ring_up_pct": (ring["up_ratio"] - 1) * 100,
        "ring_dn_pct": (ring["dn_ratio"] - 1) * 100,
    })
    return params, path, figures


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
def model(params_path, mode, *extra):
    arguments = [("params", params_path), ("mode", mode)] + list(extra)
    return run_tool("datcor_model", arguments)


def require(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{where} printed no {', '.join(missing)}")


def model_runs(params_path, stages_cpu):
    progress("model lock")
    start, wall = child_cpu_s(), time.time()
    lock = model(params_path, "lock", ("seed", SEED))
    require(lock, ["band", "fine", "integ", "lock_time_us", "lock_runs", "lock_failures"], "lock")
    if lock["lock_failures"] != 0 or lock["lock_runs"] < 1:
        raise BenchError(f"the model failed {lock['lock_failures']:g} of {lock['lock_runs']:g} lock runs")

    tracks = {}
    for ppm in (TRACK_PPM, -TRACK_PPM):
        progress("model track", f"{ppm:+d} ppm, {TRACK_BITS} bits")
        tracks[ppm] = model(params_path, "track", ("bits", TRACK_BITS), ("ppm", ppm),
                            ("sj", f"{SJ_UIPP},{SJ_HZ:g}"), ("rj", RJ_UI_RMS), ("seed", SEED))
        require(tracks[ppm], ["errors", "tracked_bits", "sj_uipp", "rj_ui_rms"], "track")

    progress("model tolerance", f"at most {STEP_BITS} bits a step")
    tolerance = model(params_path, "tolerance", ("step-bits", STEP_BITS), ("sj", f"{SJ_UIPP},{SJ_HZ:g}"),
                      ("rj", RJ_UI_RMS), ("seed", SEED))
    require(tolerance, ["jitter_tolerance_uipp"], "tolerance")

    progress("model eye")
    eye = model(params_path, "eye", ("seed", SEED))
    require(eye, ["eye_width_ui", "eye_height_mv", "eye_centre_s", "band", "fine", "integ"], "eye")
    stages_cpu.append(("model", child_cpu_s() - start, 0, time.time() - wall))

    plus, minus = tracks[TRACK_PPM], tracks[-TRACK_PPM]
    return {
        "lock_time_us": lock["lock_time_us"],
        "lock_time_nominal_us": lock.get("lock_time_nominal_us", lock["lock_time_us"]),
        "lock_runs": lock["lock_runs"],
        "lock_failures": lock["lock_failures"],
        "errors_plus_300ppm": plus["errors"],
        "errors_minus_300ppm": minus["errors"],
        "tracked_bits": min(plus["tracked_bits"], minus["tracked_bits"]),
        "sj_uipp": min(plus["sj_uipp"], minus["sj_uipp"]),
        "rj_ui_rms": min(plus["rj_ui_rms"], minus["rj_ui_rms"]),
        "jitter_tolerance_uipp": tolerance["jitter_tolerance_uipp"],
        "band": lock["band"],
        "fine": lock["fine"],
        "integ": lock["integ"],
        "model_eye_width_ui": eye["eye_width_ui"],
        "model_eye_height_mv": eye["eye_height_mv"],
        "model_eye_centre_s": eye["eye_centre_s"],
        "eye_band": eye["band"],
        "eye_fine": eye["fine"],
        "eye_integ": eye["integ"],
    }


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def cpu_figures(stages_cpu, runner):
    figures = {"ngspice_runs": runner.runs}
    for name, cpu, runs, wall in stages_cpu:
        key = name.replace(" ", "_").replace("-", "_")
        figures[f"cpu_{key}_s"] = cpu
        progress("cpu", f"{name}: {cpu:.1f} s in {runs} ngspice runs, {wall:.1f} s wall")
    figures["cpu_total_s"] = sum(entry[1] for entry in stages_cpu)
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


def bench_lane(options):
    corner = Corner()
    runner = Runner()
    stages_cpu = []
    half = corner.vdd / 2

    # The block figures are the model bench's, so only params.json keeps them.
    params, params_path, _ = block_runs(corner, runner, stages_cpu)

    # codes and eye centre from the model
    progress("model eye")
    start, wall = child_cpu_s(), time.time()
    predicted = model(params_path, "eye", ("seed", options.seed))
    require(predicted, ["eye_width_ui", "eye_height_mv", "eye_centre_s", "band", "fine", "integ", "locked"],
            "eye")
    if predicted["locked"] != 1:
        raise BenchError("the model did not lock, so it hands over no codes")
    stages_cpu.append(("model", child_cpu_s() - start, 0, time.time() - wall))
    codes = tuple(int(predicted[name]) for name in ("band", "fine", "integ"))
    table_hz = table_frequency(params["ring"], codes[0], codes[1]) * integ_ratio(params["ring"], codes[2])

    # ring alone at the handed-over codes
    def ring_check():
        import ring_runs

        point = ring_point(codes[0], codes[1], integ=codes[2])
        runner.runs += 1
        return ring_runs.measure(corner.folder_for("ring_check"), corner.header, corner.netlist,
                                 corner.vdd, [point])[0]

    progress("ring check", f"band {codes[0]}, fine {codes[1]}, integ {codes[2]}")
    start, runs, wall = child_cpu_s(), runner.runs, time.time()
    ring = ring_check()
    stages_cpu.append(("ring check", child_cpu_s() - start, runner.runs - runs, time.time() - wall))
    ring_hz = ring["freq_hz"]

    # check run: ring free, pd_en low
    start, runs, wall = child_cpu_s(), runner.runs, time.time()
    vppd = DRIVER_VPPD
    folder, sent, first_bit, stop = lane_run(corner, runner, "check", codes, 0, CHECK_BITS, vppd,
                                             ring_start_lines())
    wave_path = folder / "lane_wave"
    free = measure("ring_freq", wave=wave_path, name="v(xlane.ck0)", vth=half, **{"from": CHECK_SETTLE_S})
    free_hz = free["frequency_mhz"] * 1e6
    edges = measure("clocks", wave=wave_path, names="v(xlane.ck0),v(xlane.ck90),v(xlane.ck180),v(xlane.ck270)",
                    vth=half, **{"from": CHECK_SETTLE_S, "to": stop - UI})
    check_eye = measure("eye", wave=wave_path, pos="v(xlane.sum_p)", neg="v(xlane.sum_n)", ui=UI, bits=sent,
                        first_bit=first_bit, **{"from": first_bit + EYE_SKIP_BITS * UI, "to": stop - UI})
    plate = measure("swing", wave=wave_path, pos="v(plate_p)", neg="v(plate_n)",
                    **{"from": first_bit + EYE_SKIP_BITS * UI, "to": stop - UI})

    # With pd_en low the ring ignores the data, so the check run is not
    # repeated after the driver is scaled for the stretch case.
    if corner.plate_pulse_mvppd is not None:
        vppd = DRIVER_VPPD * corner.plate_pulse_mvppd / plate["swing_mvppd"]

    # Start 0.15 UI from the model's eye centre on the side the free ring
    # drifts toward, so a dead detector leaves the phase moving away.
    side = -1.0 if free_hz > TARGET_HZ else 1.0
    target = first_bit + predicted["eye_centre_s"] + side * START_OFFSET_UI * UI
    rise = edges["ck0_first_rise_s"]
    capture = CHECK_SETTLE_S + ((rise - target) - CHECK_SETTLE_S) % UI
    state = corner.folder / "ring_state.spice"
    measure("state_at", wave=folder / "lane_state", time=capture, nodes=",".join(RING_STATE_NODES),
            prefix="", out=state)
    initial = state.read_text().splitlines()
    stages_cpu.append(("check run", child_cpu_s() - start, runner.runs - runs, time.time() - wall))

    # lane run
    start, runs, wall = child_cpu_s(), runner.runs, time.time()
    folder, sent, first_bit, stop = lane_run(corner, runner, "lane", codes, 1, LANE_BITS, vppd, initial)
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
    energy = measure("energy", wave=wave_path, current="i(vvdd)", vdd=corner.vdd, bits=COMPARED_BITS,
                     **{"from": window_start + 0.5 * UI, "to": window_end - 0.5 * UI})
    clocks = measure("clocks", wave=wave_path, names="v(xlane.ck0),v(xlane.ck90),v(xlane.ck180),v(xlane.ck270)",
                     vth=half, **{"from": window_start, "to": window_end})
    phase = measure("phase_error", wave=wave_path, clocks="v(xlane.ck0),v(xlane.ck180)", vth=half,
                    centre=first_bit + (SETTLE_BITS + eye["latency_ui"]) * UI, ui=UI)
    start_phase = measure("phase_error", wave=wave_path, clocks="v(xlane.ck0),v(xlane.ck180)", vth=half,
                          centre=first_bit + (START_BIT + eye["latency_ui"]) * UI, ui=UI)
    plate = measure("swing", wave=wave_path, pos="v(plate_p)", neg="v(plate_n)",
                    **{"from": window_start, "to": window_end})
    if corner.plate_pulse_mvppd is not None and \
            abs(plate["swing_mvppd"] / corner.plate_pulse_mvppd - 1) > PLATE_TOLERANCE:
        raise BenchError(f"plate pulses of {plate['swing_mvppd']:.1f} mVppd miss the "
                         f"{corner.plate_pulse_mvppd:g} mVppd asked for")
    votes, periods = vote_counts(Wave(wave_path), half, first_bit + START_BIT * UI,
                                 first_bit + (SETTLE_BITS + latency) * UI)
    stages_cpu.append(("lane run", child_cpu_s() - start, runner.runs - runs, time.time() - wall))

    width_error = abs(predicted["eye_width_ui"] - eye["eye_width_ui"]) / eye["eye_width_ui"] * 100
    centre_error = unit_phase((predicted["eye_centre_s"] - check_eye["latency_ui"] * UI) / UI)
    figures = {
        "errors": result["errors"],
        "compared_bits": result["compared_bits"],
        "latency_bits": result["latency_bits"],
        "summer_eye_width_ui": eye["eye_width_ui"],
        "summer_eye_height_mv": eye["eye_height_mv"],
        "model_eye_width_ui": predicted["eye_width_ui"],
        "model_eye_height_mv": predicted["eye_height_mv"],
        "eye_width_error_pct": width_error,
        "eye_centre_error_ui": centre_error,
        "energy_pj_per_bit": energy["energy_pj_per_bit"],
        "supply_ma": energy["supply_ma"],
        "phase_error_ui": phase["phase_error_ui"],
        "start_phase_error_ui": start_phase["phase_error_ui"],
        "start_side": side,
        "up_count": votes["up"],
        "dn_count": votes["dn"],
        "settling_periods": periods,
        "ring_error_pct": (ring_hz / table_hz - 1) * 100,
        "ring_table_mhz": table_hz / 1e6,
        "ring_check_mhz": ring_hz / 1e6,
        "ring_lane_mhz": free_hz / 1e6,
        "band": codes[0],
        "fine": codes[1],
        "integ": codes[2],
        "quadrature_error_ui": clocks["quadrature_error_ui"],
        "duty_pct": clocks["duty_pct"],
        "quadrature_error_free_ui": edges["quadrature_error_ui"],
        "duty_free_pct": edges["duty_pct"],
        "plate_pulse_mvppd": plate["swing_mvppd"],
        "driver_vppd": vppd,
    }
    figures.update(cpu_figures(stages_cpu, runner))
    print_figures(figures)


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------
def bench_model(options):
    corner = Corner()
    runner = Runner()
    stages_cpu = []
    params, params_path, figures = block_runs(corner, runner, stages_cpu)

    if options.custom:
        progress("model all")
        start, wall = child_cpu_s(), time.time()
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
        figures.update(model(params_path, "all", *extra))
        stages_cpu.append(("model", child_cpu_s() - start, 0, time.time() - wall))
    else:
        figures.update(model_runs(params_path, stages_cpu))
    figures.update(cpu_figures(stages_cpu, runner))
    print_figures(figures)


def main():
    parser = argparse.ArgumentParser(prog="model.py")
    parser.add_argument("bench", choices=["model", "lane"])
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
    if options.bench == "model":
        bench_model(options)
    else:
        bench_lane(options)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
