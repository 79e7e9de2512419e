# ============================================================================
# monitor_runs.py  monitor thresholds driven through the summer
# ============================================================================

import math
import pathlib
import subprocess
import tempfile

# Blocks that the decks instantiate, so a bench that calls thresholds() must
# list them all in its cell and find them in its netlist.
BLOCKS = ("bias", "plate_bias", "preamp", "hysteresis", "linear", "summer", "sampler", "monitor")

# ----------------------------------------------------------------------------
# Clock, loads and search plan
# ----------------------------------------------------------------------------
CLOCK_PERIOD_S  = 1 / 750e6
CLOCK_DELAY_S   = 0.5e-9
CLOCK_EDGE_S    = 35e-12
CLOCK_SOURCE_R  = 100
CLOCK_WIRE_F    = 20e-15
STAGE_WIRE_F    = 10e-15
SUMMER_LOAD_F   = 33e-15
SAMPLER_LOAD_F  = 15e-15
MONITOR_LOAD_F  = 10e-15
TIME_STEP_S     = 50e-12

SETTLE_CLOCKS   = 40
PRESET_CLOCKS   = 1
SEARCH_TESTS    = 9
GUESS_TESTS     = 6
REFINE_TESTS    = 9
FALLING_TESTS   = 13
FALLING_SPAN_V  = 0.04
SEARCH_HALF_V   = 0.06
SEARCH_LIMIT_V  = 0.8
PRESET_V        = 0.05
NOMINAL_STEP_V  = 3.5e-3
GUESS_HALF_V    = 1.5e-3
RESOLUTION_V    = 0.7e-3
PASS_LIMIT      = 8

# Input sampled shortly before each rising edge, decision shortly before the
# next one
INPUT_LEAD      = 0.1
DECISION_LAG    = 0.9
LEVEL_EDGE_S    = 50e-12

ERROR_MARKS = ("error", "timestep too small", "aborted", "no such command",
               "singular matrix", "could not find", "cannot find")


class MonitorError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# ngspice session in pipe mode
# ----------------------------------------------------------------------------
class Session:
    MARK = "monitor_runs_ready"

    def __init__(self, folder):
        self.folder = folder
        self.log = open(folder / "ngspice.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)

    def send(self, *commands):
        text = "".join(command + "\n" for command in commands) + f"echo {self.MARK}\n"
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except OSError as error:
            raise MonitorError(f"ngspice stopped taking commands: {error}") from error
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise MonitorError(f"ngspice ended during {commands[0]!r}; see {self.log.name}")
            self.log.write(line)
            if line.strip() == self.MARK:
                break
            lines.append(line.rstrip("\n"))
        self.log.flush()
        for line in lines:
            lowered = line.lower()
            if "->" in lowered and lowered.startswith("ngspice"):
                continue
            if any(mark in lowered for mark in ERROR_MARKS):
                raise MonitorError(f"ngspice: {line.strip()}; see {self.log.name}")
        return lines

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except OSError:
                pass
            self.process.wait()
        self.log.close()


def printed_values(lines, names):
    values = {}
    for line in lines:
        if "=" not in line:
            continue
        name, value = (part.strip() for part in line.split("=", 1))
        if name.lower() in names:
            values[name.lower()] = float(value.split()[0])
    missing = [name for name in names if name not in values]
    if missing:
        raise MonitorError(f"ngspice printed no value for {', '.join(missing)}")
    return values


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def operating_point_deck(header, netlist, vdd):
    return f"""* summer operating point in the lane's front end
.include {header}
.include {netlist}
Vdd     vdd      0        {vdd}
Xbias   vdd 0 nbias_cml nbias_hys nbias_ring                  bias
Xplate  plate_p plate_n vdd 0                                 plate_bias
Xpreamp plate_p plate_n pre_p pre_n nbias_cml vdd 0           preamp
Xcore   pre_p pre_n sum_p sum_n nbias_hys nbias_cml vdd 0     dualpath_core
.end
"""


def threshold_deck(header, netlist, vdd):
    width = CLOCK_PERIOD_S / 2 - CLOCK_EDGE_S
    return f"""* monitor threshold through the summer
.include {header}
.include {netlist}

* supply and clock, 35 ps edges through 100 ohm
Vdd     vdd      0        {vdd}
Vclk    clk_s    0        pulse(0 {vdd} {CLOCK_DELAY_S} {CLOCK_EDGE_S} {CLOCK_EDGE_S} {width} {CLOCK_PERIOD_S})
Rclk    clk_s    clk      {CLOCK_SOURCE_R}
Cwclk   clk      0        {CLOCK_WIRE_F}

Xbias   vdd 0 nbias nbias_hys nbias_ring bias

* Each summer input is driven through the kit resistor that loads the
* stage before it (1.2 kohm), from a source at that stage's common mode.
Vhp     hys_s_p  0        pwl(0 1.5 1n 1.5)
Vhn     hys_s_n  0        pwl(0 1.5 1n 1.5)
Vlp     lin_s_p  0        pwl(0 1.5 1n 1.5)
Vln     lin_s_n  0        pwl(0 1.5 1n 1.5)
XRhp    hys_s_p  hys_p  0 sky130_fd_pr__res_high_po w=1.41 l=3.04
XRhn    hys_s_n  hys_n  0 sky130_fd_pr__res_high_po w=1.41 l=3.04
XRlp    lin_s_p  lin_p  0 sky130_fd_pr__res_high_po w=1.41 l=3.04
XRln    lin_s_n  lin_n  0 sky130_fd_pr__res_high_po w=1.41 l=3.04
Cwhp    hys_p    0        {STAGE_WIRE_F}
Cwhn    hys_n    0        {STAGE_WIRE_F}
Cwlp    lin_p    0        {STAGE_WIRE_F}
Cwln    lin_n    0        {STAGE_WIRE_F}

Xsummer hys_p hys_n lin_p lin_n sum_p sum_n nbias vdd 0 summer

* The D0 sampler shares ck0 with the monitor, so it is simulated. The other
* three samplers fire a quarter period or more away and stand as their
* input capacitance (6 fF each) with the 15 fF bus.
Csp     sum_p    0        {SUMMER_LOAD_F}
Csn     sum_n    0        {SUMMER_LOAD_F}
Xd0     sum_p sum_n clk d0 d0_b vdd 0 sampler
Cd0     d0       0        {SAMPLER_LOAD_F}

Vcode0  code0    0        0
Vcode1  code1    0        0
Vcode2  code2    0        0
Vcode3  code3    0        0
Vcode4  code4    0        0
Vcode5  code5    0        0
Xmon    sum_p sum_n clk code0 code1 code2 code3 code4 code5 q q_b vdd 0 monitor
Cq      q        0        {MONITOR_LOAD_F}

.save v(clk) v(q) v(q_b) v(sum_p) v(sum_n)
.end
"""


# ----------------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------------
def edge_time(index):
    return CLOCK_DELAY_S + CLOCK_EDGE_S / 2 + index * CLOCK_PERIOD_S


def crossings(times, values, level):
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < level <= after:
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def value_at(times, values, time):
    low, high = 0, len(times) - 1
    if not times[low] <= time <= times[high]:
        raise MonitorError(f"no data at {time:.4g} s")
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = (time - times[low]) / span if span > 0 else 0.0
    return values[low] + share * (values[high] - values[low])


def read_wave(path):
    if not path.exists():
        raise MonitorError(f"ngspice wrote no {path.name}")
    rows = path.read_text().split("\n")
    names = rows[0].split()
    columns = {name: [] for name in names}
    for row in rows[1:]:
        if not row.strip():
            continue
        words = row.split()
        if len(words) != len(names):
            raise MonitorError(f"{path.name}: garbled row {row!r}")
        for name, word in zip(names, words):
            columns[name].append(float(word))
    if "time" not in columns or len(columns["time"]) < 2:
        raise MonitorError(f"{path.name}: no time column")
    return columns


# ----------------------------------------------------------------------------
# Test plan for one transient
# ----------------------------------------------------------------------------
# Every transient starts from the operating point, and the clock's kick on
# the reference taps then moves the threshold by about 3 mV with a 17 ns time
# constant (code 57, ss), so the tests wait SETTLE_CLOCKS first. Each test
# level is held for one clock after PRESET_CLOCKS clocks well below it
# (rising tests) or well above it (falling tests), because the previous
# decision moves the threshold by about 20 mV at tt and ss, and more at ff.
class Plan:
    def __init__(self, rising, falling, settle=SETTLE_CLOCKS):
        self.rising, self.falling = rising, falling
        self.clocks = []
        low = min(rising or falling) - PRESET_V
        high = max(falling or rising) + PRESET_V
        self.clocks += [(low, "preset", 0)] * settle
        for level in rising:
            self.clocks += [(low, "preset", 0)] * PRESET_CLOCKS + [(level, "rising", None)]
        for level in falling:
            self.clocks += [(high, "preset", 1)] * PRESET_CLOCKS + [(level, "falling", None)]

    def source(self, common, sign):
        points = [(0.0, self.clocks[0][0])]
        for index, (level, _, _) in enumerate(self.clocks):
            start = edge_time(index - 0.5) + LEVEL_EDGE_S / 2
            end = edge_time(index + 0.5) - LEVEL_EDGE_S / 2
            if index:
                points.append((start, level))
            points.append((end, level))
        return " ".join(f"{time:.7g} {common + sign * level / 2:.6f}" for time, level in points)


class Bench:
    def __init__(self, folder, header, netlist, vdd):
        self.folder = folder
        self.vdd = vdd
        self.runs = 0
        self.session = Session(folder)
        self.records = open(folder / "tests.txt", "w")
        self.records.write("code run kind input_v output_v decision\n")

        # Summer inputs sit at the common mode that the lane's stages give them
        (folder / "operating_point.spice").write_text(operating_point_deck(header, netlist, vdd))
        self.session.send("set num_threads=1", "source operating_point.spice")
        names = ["v(xcore.hys_p)", "v(xcore.hys_n)", "v(xcore.lin_p)", "v(xcore.lin_n)"]
        lines = self.session.send("op", "print " + " ".join(names))
        point = printed_values(lines, names)
        self.hysteresis_common = (point["v(xcore.hys_p)"] + point["v(xcore.hys_n)"]) / 2
        self.linear_common = (point["v(xcore.lin_p)"] + point["v(xcore.lin_n)"]) / 2
        self.session.send("remcirc")

        (folder / "threshold.spice").write_text(threshold_deck(header, netlist, vdd))
        self.session.send("source threshold.spice", "set wr_singlescale", "set wr_vecnames")

    def close(self):
        self.session.close()
        self.records.close()

    def run(self, code, plan):
        self.runs += 1
        wave = self.folder / f"run_{self.runs}.txt"
        if wave.exists():
            wave.unlink()
        commands = [f"alter vcode{bit} dc = {self.vdd if (code >> bit) & 1 else 0}"
                    for bit in range(6)]
        for name, common, sign in (("vhp", self.hysteresis_common, 1),
                                   ("vhn", self.hysteresis_common, -1),
                                   ("vlp", self.linear_common, 1),
                                   ("vln", self.linear_common, -1)):
            commands.append(f"alter @{name}[pwl] = [ {plan.source(common, sign)} ]")
        stop = edge_time(len(plan.clocks) - 1) + (DECISION_LAG + 0.05) * CLOCK_PERIOD_S
        commands += [f"tran {TIME_STEP_S} {stop:.7g}",
                     f"wrdata {wave.name} v(clk) v(q) v(q_b) v(sum_p) v(sum_n)",
                     "destroy all"]
        self.session.send(*commands)
        columns = read_wave(wave)
        wave.unlink()
        return self.decisions(code, columns, plan)

    def decisions(self, code, columns, plan):
        times = columns["time"]
        rises = crossings(times, columns["v(clk)"], self.vdd / 2)
        if len(rises) != len(plan.clocks):
            raise MonitorError(f"{len(rises)} clock edges where {len(plan.clocks)} were due")
        difference = [p - n for p, n in zip(columns["v(sum_p)"], columns["v(sum_n)"])]
        results = {"rising": [], "falling": []}
        for rise, (level, kind, expected) in zip(rises, plan.clocks):
            decided = rise + DECISION_LAG * CLOCK_PERIOD_S
            q = value_at(times, columns["v(q)"], decided)
            q_b = value_at(times, columns["v(q_b)"], decided)
            if q > 0.8 * self.vdd and q_b < 0.2 * self.vdd:
                state = 1
            elif q < 0.2 * self.vdd and q_b > 0.8 * self.vdd:
                state = 0
            else:
                state = None
            if kind == "preset":
                if state != expected:
                    raise MonitorError(f"code {code}: a preset {PRESET_V * 1e3:.0f} mV beyond "
                                       f"the tests did not decide {expected}")
                continue
            sampled = value_at(times, difference, rise - INPUT_LEAD * CLOCK_PERIOD_S)
            results[kind].append((level, sampled, state))
            self.records.write(f"{code} {self.runs} {kind} {level:.6f} {sampled:.6f} {state}\n")
        return results


# ----------------------------------------------------------------------------
# Search for one code
# ----------------------------------------------------------------------------
def bracket(tests):
    """Outcome of a staircase and, for a switch, the tests around it."""
    tests = sorted(tests)
    states = [state for _, _, state in tests]
    if all(state == 0 for state in states):
        return "above", None
    if all(state == 1 for state in states):
        return "below", None
    if states[0] != 0:
        return "low end", None
    if states[-1] != 1:
        return "high end", None
    first = next(index for index, state in enumerate(states) if state != 0)
    last = max(index for index, state in enumerate(states) if state != 1)
    return "switch", (tests[first - 1], tests[max(first, last + 1)])


def levels(window, count):
    lo, hi = window
    return [lo + (hi - lo) * index / (count - 1) for index in range(count)]


def next_window(code, window, outcome, tests, tolerance):
    """Window for the next staircase, or the switch point when it is found.

    Decisions toggle over about a millivolt near the switch, so the switch is
    placed by counting low decisions across a staircase that brackets it.
    """
    lo, hi = window
    width = hi - lo

    # The next window overlaps the last one by a quarter of its width. A switch
    # within microvolts of a shared edge decided low as the last test of one
    # staircase and high as the first of the next, so windows that met at that
    # edge moved back and forth over it (code 48 at ss).
    if outcome == "above":
        if hi >= SEARCH_LIMIT_V:
            raise MonitorError(f"code {code}: no switch up to {hi:.3f} V at the summer inputs")
        return (hi - width / 4, min(hi + 2 * width, SEARCH_LIMIT_V)), None
    if outcome == "below":
        if lo <= -SEARCH_LIMIT_V:
            raise MonitorError(f"code {code}: no switch down to {lo:.3f} V at the summer inputs")
        return (max(lo - 2 * width, -SEARCH_LIMIT_V), lo + width / 4), None
    if outcome == "low end":
        return (lo - width / 2, hi), None
    if outcome == "high end":
        return (lo, hi + width / 2), None
    tests = sorted(tests)
    lows = sum(1 for _, _, state in tests if state == 0)
    step_in = width / (len(tests) - 1)
    step_out = (tests[-1][1] - tests[0][1]) / (len(tests) - 1)
    switch_in = tests[0][0] + (lows - 0.5) * step_in
    switch_out = tests[0][1] + (lows - 0.5) * step_out
    if step_out <= tolerance:
        return None, (switch_out, switch_in)
    return (switch_in - 1.5 * step_in, switch_in + 1.5 * step_in), None


def search(bench, code, window, count, refine=REFINE_TESTS):
    """Rising threshold: (output, input, gain) once the switch is narrow enough."""
    gains = []
    tolerance = RESOLUTION_V
    for _ in range(PASS_LIMIT):
        tests = sorted(bench.run(code, Plan(levels(window, count), []))["rising"])
        gains.append((tests[-1][1] - tests[0][1]) / (tests[-1][0] - tests[0][0]))
        outcome, _ = bracket(tests)
        next_one, point = next_window(code, window, outcome, tests, tolerance)
        if point:
            return point[0], point[1], sum(gains) / len(gains)
        window = next_one
        if outcome in ("low end", "high end"):
            # toggling reached an end of the staircase, so a coarser count is accepted
            tolerance = 2 * RESOLUTION_V
        if outcome != "above" and outcome != "below":
            count = refine
    raise MonitorError(f"code {code}: no threshold within {PASS_LIMIT} runs")


def falling_search(bench, code, rising_input, gain):
    """Falling threshold and the width of the band where decisions toggle."""
    window = (rising_input - FALLING_SPAN_V / gain, rising_input)
    for _ in range(PASS_LIMIT):
        tests = sorted(bench.run(code, Plan([], levels(window, FALLING_TESTS)))["falling"])
        outcome, pair = bracket(tests)
        if outcome == "switch":
            (_, low_out, _), (_, high_out, _) = pair
            lows = sum(1 for _, _, state in tests if state == 0)
            step_out = (tests[-1][1] - tests[0][1]) / (len(tests) - 1)
            return tests[0][1] + (lows - 0.5) * step_out, high_out - low_out
        span = window[1] - window[0]
        if outcome in ("above", "high end"):
            window = (window[0] + span / 2, window[1] + span / 2)
        else:
            window = (window[0] - span / 2, window[1] - span / 2)
    raise MonitorError(f"code {code}: no falling threshold within {PASS_LIMIT} runs")


class Threshold:
    def __init__(self, code, rising, rising_input, gain):
        self.code = code
        self.rising = rising
        self.rising_input = rising_input
        self.gain = gain
        self.falling = None
        self.toggle_band = None

    @property
    def hysteresis(self):
        return None if self.falling is None else self.rising - self.falling


def guess(found, code):
    """Input window from the nearest codes found, or None."""
    if not found:
        return None
    known = sorted(found, key=lambda other: (abs(other - code), other))
    first = found[known[0]]
    if len(known) == 1:
        centre = first.rising_input + NOMINAL_STEP_V * (code - first.code)
        half = NOMINAL_STEP_V * abs(code - first.code) / 2 + GUESS_HALF_V / first.gain
        return centre - half, centre + half
    second = found[known[1]]
    slope = (second.rising_input - first.rising_input) / (second.code - first.code)
    centre = first.rising_input + slope * (code - first.code)
    half = GUESS_HALF_V * abs(code - first.code) / first.gain
    return centre - half, centre + half


def sweep(folder, header, netlist, vdd, codes, falling_codes=()):
    """Threshold records for each code, with the falling threshold where asked."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    codes = list(codes)
    if not codes:
        raise MonitorError("no mon_code given")
    for code in codes + list(falling_codes):
        if not isinstance(code, int) or not 0 <= code <= 63:
            raise MonitorError(f"mon_code {code!r} is not an integer from 0 to 63")
    bench = Bench(folder, pathlib.Path(header), pathlib.Path(netlist), float(vdd))
    found = {}
    try:
        for code in sorted(set(codes) | set(falling_codes)):
            window = guess(found, code)
            if window is None:
                centre = NOMINAL_STEP_V * (code - 31.5)
                point = search(bench, code, (centre - SEARCH_HALF_V, centre + SEARCH_HALF_V),
                               SEARCH_TESTS)
            else:
                point = search(bench, code, window, GUESS_TESTS)
            found[code] = Threshold(code, *point)
        for code in falling_codes:
            record = found[code]
            record.falling, record.toggle_band = falling_search(bench, code, record.rising_input,
                                                                record.gain)
    finally:
        bench.close()
    return [found[code] for code in codes]


# ----------------------------------------------------------------------------
# Quick search, for a few codes of the ladder
# ----------------------------------------------------------------------------
# The coarse staircase starts from the ideal ladder and waits few clocks,
# because the taps' settling moves the threshold by about 3 mV against its
# 7.5 mV steps. One settled staircase across the coarse bracket then counts
# the low decisions. Its steps of about 1.5 mV at the summer output are
# finer than the band over which decisions toggle near the switch (4 to
# 8 mV at tt), so further staircases would only move the point within it.
COARSE_SETTLE_CLOCKS = 8
COARSE_TESTS         = 17
FINE_TESTS           = 17
FINE_MARGIN_V        = 2e-3
FINE_LIMIT           = 3


def switch_point(tests):
    lows = sum(1 for _, _, state in tests if state == 0)
    step_in = (tests[-1][0] - tests[0][0]) / (len(tests) - 1)
    step_out = (tests[-1][1] - tests[0][1]) / (len(tests) - 1)
    return tests[0][1] + (lows - 0.5) * step_out, tests[0][0] + (lows - 0.5) * step_in


def quick_search(bench, code):
    """Rising threshold: (output, input, gain) from a coarse and a settled staircase."""
    centre = NOMINAL_STEP_V * (code - 31.5)
    window = (centre - SEARCH_HALF_V, centre + SEARCH_HALF_V)
    for _ in range(PASS_LIMIT):
        plan = Plan(levels(window, COARSE_TESTS), [], settle=COARSE_SETTLE_CLOCKS)
        tests = sorted(bench.run(code, plan)["rising"])
        outcome, pair = bracket(tests)
        if outcome == "switch":
            break
        window, _ = next_window(code, window, outcome, tests, RESOLUTION_V)
    else:
        raise MonitorError(f"code {code}: no coarse bracket within {PASS_LIMIT} runs")

    window = (pair[0][0] - FINE_MARGIN_V, pair[1][0] + FINE_MARGIN_V)
    for _ in range(FINE_LIMIT):
        tests = sorted(bench.run(code, Plan(levels(window, FINE_TESTS), []))["rising"])
        outcome, _ = bracket(tests)
        if outcome == "switch":
            gain = (tests[-1][1] - tests[0][1]) / (tests[-1][0] - tests[0][0])
            return (*switch_point(tests), gain)
        width = window[1] - window[0]
        if outcome in ("above", "high end"):
            window = (window[1] - width / 2, window[1] + width / 2)
        else:
            window = (window[0] - width / 2, window[0] + width / 2)
    raise MonitorError(f"code {code}: no settled bracket within {FINE_LIMIT} runs")


def open_bench(folder, header, netlist, vdd, codes):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    codes = list(codes)
    if not codes:
        raise MonitorError("no mon_code given")
    for code in codes:
        if not isinstance(code, int) or not 0 <= code <= 63:
            raise MonitorError(f"mon_code {code!r} is not an integer from 0 to 63")
    return Bench(folder, pathlib.Path(header), pathlib.Path(netlist), float(vdd)), codes


def quick_thresholds(folder, header, netlist, vdd, codes):
    """Rising monitor threshold at the summer output for each code, by quick_search."""
    bench, codes = open_bench(folder, header, netlist, vdd, codes)
    try:
        return [quick_search(bench, code)[0] for code in codes]
    finally:
        bench.close()


def quick_both(folder, header, netlist, vdd, codes):
    """(rising, falling) monitor thresholds at the summer output for each code.

    The rising threshold comes from quick_search. The falling one is searched
    below it in the same session, each test following a clear high decision.
    """
    bench, codes = open_bench(folder, header, netlist, vdd, codes)
    try:
        found = []
        for code in codes:
            rising, rising_input, gain = quick_search(bench, code)
            falling, _ = falling_search(bench, code, rising_input, gain)
            found.append((rising, falling))
        return found
    finally:
        bench.close()


def thresholds(folder, header, netlist, vdd, codes):
    """Monitor threshold at the summer output (volts, differential) for each code.

    The threshold is the one met by a rising input: every test decision
    follows clear low decisions.
    """
    return [record.rising for record in sweep(folder, header, netlist, vdd, codes)]


# ----------------------------------------------------------------------------
# Self-test of the quick search on a known switch
# ----------------------------------------------------------------------------
class KnownSwitch:
    """Stands in for Bench: the summer has a fixed gain and offset, and the
    monitor decides high above a known output threshold, toggling in a band.
    After a high preset the threshold lies memory lower."""

    def __init__(self, gain, threshold, band=0.0, inverted=False, memory=0.0):
        self.gain, self.threshold, self.band, self.inverted = gain, threshold, band, inverted
        self.memory = memory
        self.runs = 0

    def run(self, code, plan):
        self.runs += 1
        results = {"rising": [], "falling": []}
        for kind, threshold in (("rising", self.threshold), ("falling", self.threshold - self.memory)):
            for index, level in enumerate(getattr(plan, kind)):
                output = self.gain * level + 0.004
                if abs(output - threshold) < self.band / 2:
                    state = index % 2
                else:
                    state = int(output > threshold)
                results[kind].append((level, output, 1 - state if self.inverted else state))
        return results


def self_test():
    failures = []
    for gain, threshold, band in ((2.0, -0.2175, 0.0), (4.0, -0.2175, 0.0), (2.0, 0.123, 0.004),
                                  (1.5, 0.2375, 0.006)):
        code = int(round(threshold / 0.0071 + 31.5))
        output, input_level, found_gain = quick_search(KnownSwitch(gain, threshold, band), code)
        if abs(output - threshold) > max(RESOLUTION_V * 2, band / 2):
            failures.append(f"gain {gain}, {threshold * 1e3:.1f} mV: found {output * 1e3:.2f} mV")
        if abs(found_gain / gain - 1) > 0.01 or abs(input_level - (threshold - 0.004) / gain) > 2e-3:
            failures.append(f"gain {gain}: input {input_level * 1e3:.2f} mV, gain {found_gain:.3f}")
    try:
        quick_search(KnownSwitch(2.0, 0.05, inverted=True), 38)
        failures.append("decisions of the wrong sign gave a threshold")
    except MonitorError:
        pass

    # a window with every test low or high moves on past its edge, and keeps
    # that edge inside, where a switch lying on it shows as a switch
    for outcome, edge, beyond in (("above", 0.03, 1.0), ("below", 0.02, -1.0)):
        (lo, hi), point = next_window(40, (0.02, 0.03), outcome, [], RESOLUTION_V)
        if point is not None or not lo < edge < hi or (hi - 0.03 if beyond > 0 else 0.02 - lo) < 0.015:
            failures.append(f"after all tests {outcome} the window {lo:.4f} to {hi:.4f} V "
                            f"does not move on past {edge} V and keep it inside")

    # falling thresholds 20 and 34 mV below the rising ones, within a search
    # step (40 mV over 12 steps at the output)
    for gain, threshold, memory in ((2.0, 0.123, 0.020), (1.5, -0.1, 0.034), (4.0, 0.2, 0.005)):
        switch = KnownSwitch(gain, threshold, memory=memory)
        code = int(round(threshold / 0.0071 + 31.5))
        rising, rising_input, found_gain = quick_search(switch, code)
        falling, _ = falling_search(switch, code, rising_input, found_gain)
        if abs(falling - (threshold - memory)) > FALLING_SPAN_V / (FALLING_TESTS - 1):
            failures.append(f"memory {memory * 1e3:.0f} mV: falling threshold {falling * 1e3:.2f} mV "
                            f"for {(threshold - memory) * 1e3:.2f} mV")
        if abs((rising - falling) - memory) > FALLING_SPAN_V / (FALLING_TESTS - 1):
            failures.append(f"memory {memory * 1e3:.0f} mV read as {(rising - falling) * 1e3:.2f} mV")

    # a falling search whose decisions have the wrong sign finds nothing
    switch = KnownSwitch(2.0, 0.05, memory=0.02)
    _, rising_input, found_gain = quick_search(switch, 38)
    switch.inverted = True
    try:
        falling_search(switch, 38, rising_input, found_gain)
        failures.append("falling decisions of the wrong sign gave a threshold")
    except MonitorError:
        pass

    # a wave file with a missing value or no time column is refused
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "run.txt"
        path.write_text("time v(clk) v(q)\n0 0 0\n1e-12 1.8\n")
        try:
            read_wave(path)
            failures.append("a wave row with a missing value was read")
        except MonitorError:
            pass
        path.write_text("v(clk) v(q)\n0 0\n1.8 1.8\n")
        try:
            read_wave(path)
            failures.append("a wave with no time column was read")
        except MonitorError:
            pass
        try:
            read_wave(pathlib.Path(folder) / "none.txt")
            failures.append("a missing wave file was read")
        except MonitorError:
            pass
    for failure in failures:
        print(f"monitor_runs self-test: {failure}")
    return not failures


if __name__ == "__main__":
    raise SystemExit(0 if self_test() else 1)
