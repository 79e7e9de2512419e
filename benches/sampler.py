#!/usr/bin/env python3
# ============================================================================
# sampler.py  sampler resolution after the opposite decision
# ============================================================================

import pathlib
import subprocess
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from bench_env import BenchError, environment, print_cost  # noqa: E402
from wave_file import crossings, read_waves, run_deck, value_at  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "sampler.spice"

# ----------------------------------------------------------------------------
# Timing and levels
# ----------------------------------------------------------------------------
PERIOD = 1.0 / 750e6
CLOCK_START = 0.3e-9
CLOCK_EDGE = 80e-12
# Estimated clock_buffer delay from a phase source's edge to its clock at
# half supply (200 ps at ff to 310 ps at ss). The level for a sampler changes
# half a period after its estimated edge, and the run checks the real edges.
BUFFER_DELAY = 255e-12
GUARD = 0.3 * PERIOD
SOURCE_EDGE = 40e-12

WEAK_V = 0.010
STRONG_V = 0.100
SETTLE_CYCLES = 3
REPEATS = 1
TAIL_CYCLES = 2
MONITOR_CODE = 32

# Each sampler's decision is read this far into the period after its edge.
DECIDE_AFTER = 0.6
# The input of a test is read this long before the tested clock starts to
# rise, before any sampler's own kickback on that edge.
INPUT_LEAD = 30e-12
INPUT_TOLERANCE_V = 0.001

SAMPLERS = [("d0", "v(ck0)", "v(d0)", "v(d0_b)", 0),
            ("e0", "v(ck90)", "v(e0)", "v(e0_b)", 1),
            ("d1", "v(ck180)", "v(d1)", "v(d1_b)", 2),
            ("e1", "v(ck270)", "v(e1)", "v(e1_b)", 3)]


# ----------------------------------------------------------------------------
# Test plan
# ----------------------------------------------------------------------------
def window_levels():
    # a strong preset, then each weak level after a strong opposite one
    levels = [-STRONG_V]
    for _ in range(REPEATS):
        levels += [WEAK_V, STRONG_V, -WEAK_V, -STRONG_V]
    return levels


def plan():
    """Level changes and, for each sampler, its judged cycles with their levels.

    Each sampler in turn gets a window of cycles in which the level changes
    half a period after its own edges, so its input is settled and still
    while it decides. The other samplers decide what they see and are
    judged only in their own windows.
    """
    changes = []
    judged = {name: [] for name, *_ in SAMPLERS}
    cycle = SETTLE_CYCLES
    for name, _, _, _, quarter in SAMPLERS:
        for level in window_levels():
            edge = CLOCK_START + BUFFER_DELAY + quarter * PERIOD / 4 + cycle * PERIOD
            changes.append((edge - PERIOD / 2, level))
            judged[name].append((cycle, level))
            cycle += 1
    stop = CLOCK_START + (cycle + TAIL_CYCLES) * PERIOD
    return changes, judged, stop


def level_points(changes, first):
    points = [(0.0, first)]
    for moment, level in changes:
        points.append((moment - SOURCE_EDGE / 2, points[-1][1]))
        points.append((moment + SOURCE_EDGE / 2, level))
    return points


def rest_deck(header, netlist, vdd):
    return f"""* summer output common mode with the front end at rest
.include {header}
.include {netlist}
Vvdd     vdd 0 {vdd}
Xbias    vdd 0 nbias_cml nbias_hys nbias_ring                bias
Xplate   plate_p plate_n vdd 0                               plate_bias
Xpreamp  plate_p plate_n pre_p pre_n nbias_cml vdd 0         preamp
Xcore    pre_p pre_n sum_p sum_n nbias_hys nbias_cml vdd 0   dualpath_core
.control
set num_threads=1
op
let common = (v(sum_p) + v(sum_n)) / 2
print common
quit
.endc
.end
"""


def summer_common(folder, header, netlist, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "rest.spice").write_text(rest_deck(header, netlist, vdd))
    log = folder / "rest.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", "rest.spice"], cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode}; see {log}")
    return printed_common(log.read_text(errors="replace"), vdd)


def printed_common(text, vdd):
    values = []
    for line in text.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0] == "common":
            values.append(float(words[1]))
    if len(values) != 1:
        raise BenchError(f"the rest run printed {len(values)} common modes")
    if not 0.5 * vdd < values[0] < vdd:
        raise BenchError(f"the summer's common mode of {values[0]:.3f} V lies outside "
                         f"{0.5 * vdd:.2f} to {vdd:.2f} V")
    return values[0]


def write_setup(folder, header, netlist, common, points, stop):
    lines = [
        f".include {header}",
        f".include {netlist}",
        f".param sum_cm={common:.6f}",
        f".param tper={PERIOD:.9e} tclk={CLOCK_START:.4e} tedge={CLOCK_EDGE:.4e}",
        f".csparam bench_stop = {stop:.6e}",
        "Vlevel level 0 pwl(",
    ]
    lines += [f"+ {moment:.6e} {value:.6f}" for moment, value in points]
    lines.append("+ )")
    for bit in range(6):
        value = "{vdd}" if (MONITOR_CODE >> bit) & 1 else "0"
        lines.append(f"Vmon{bit} mon{bit} 0 {value}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "setup.spice").write_text("\n".join(lines) + "\n")


def ngspice(folder):
    return run_deck(folder, DECK, "sampler.log")


# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------
def judge(waves, vdd, changes, judged):
    """Wrong decisions and the worst resolution time of each sampler.

    A weak test is one whose level follows a strong level of the other sign.
    Its resolution time runs from the sampler's clock at half supply to the
    later of q and q_b crossing half supply in the new direction. A test
    whose output does not move counts as a wrong decision.
    """
    time = waves["time"]
    half = vdd / 2
    results = {}
    moments = [moment for moment, _ in changes]
    for name, clock_name, q_name, qb_name, _ in SAMPLERS:
        for column in (clock_name, q_name, qb_name):
            if column not in waves:
                raise BenchError(f"the run holds no {column}")
        edges = crossings(time, waves[clock_name], half, True)
        starts = crossings(time, waves[clock_name], 0.1 * vdd, True)
        q_rises = crossings(time, waves[q_name], half, True)
        q_falls = crossings(time, waves[q_name], half, False)
        qb_rises = crossings(time, waves[qb_name], half, True)
        qb_falls = crossings(time, waves[qb_name], half, False)
        difference = [p - n for p, n in zip(waves["v(sum_p)"], waves["v(sum_n)"])]

        wrong, worst, tests = 0, 0.0, 0
        inputs = []
        previous, previous_right = None, False
        for cycle, level in judged[name]:
            if cycle >= len(edges):
                raise BenchError(f"{clock_name} rises only {len(edges)} times")
            clock = edges[cycle]
            before = [moment for moment in moments if moment < clock]
            after = [moment for moment in moments if moment > clock]
            if (before and clock - before[-1] < GUARD) or (after and after[0] - clock < GUARD):
                raise BenchError(f"the level changes within {GUARD * 1e12:.0f} ps of {clock_name} "
                                 f"at {clock * 1e9:.3f} ns")
            decided = value_at(time, waves[q_name], clock + DECIDE_AFTER * PERIOD) > half
            decided_b = value_at(time, waves[qb_name], clock + DECIDE_AFTER * PERIOD) > half
            wanted = level > 0
            right = decided == wanted and decided_b != wanted
            wrong += not right
            if previous is not None and abs(level) < STRONG_V / 2 and previous * level < 0:
                tests += 1
                start = max(moment for moment in starts if moment < clock)
                sampled = value_at(time, difference, start - INPUT_LEAD)
                inputs.append(sampled * (1 if wanted else -1))
                q_moves = q_rises if wanted else q_falls
                qb_moves = qb_falls if wanted else qb_rises
                end = clock + DECIDE_AFTER * PERIOD
                q_at = [moment for moment in q_moves if clock < moment < end]
                qb_at = [moment for moment in qb_moves if clock < moment < end]
                if q_at and qb_at:
                    worst = max(worst, max(q_at[0], qb_at[0]) - clock)
                elif right and previous_right:
                    raise BenchError(f"{name} decided a weak test with no edge after its clock")
            previous, previous_right = level, right
        if tests == 0:
            raise BenchError(f"{name} has no weak test after an opposite decision")
        results[name] = {"wrong": wrong, "resolution_s": worst, "tests": tests,
                         "input_min_v": min(inputs), "input_max_v": max(inputs)}
    return results


def check_inputs(results):
    for name, result in results.items():
        low, high = result["input_min_v"], result["input_max_v"]
        if low < WEAK_V - INPUT_TOLERANCE_V or high > WEAK_V + INPUT_TOLERANCE_V:
            raise BenchError(f"{name}: weak inputs of {low * 1e3:.2f} to {high * 1e3:.2f} mV "
                             f"against {WEAK_V * 1e3:.0f} mV")


def report(results):
    lines = []
    for name, result in results.items():
        lines.append((f"resolution_{name}_ps", result["resolution_s"] * 1e12))
        lines.append((f"wrong_{name}", result["wrong"]))
    lines += [
        ("resolution_ps", max(result["resolution_s"] for result in results.values()) * 1e12),
        ("wrong_decisions", sum(result["wrong"] for result in results.values())),
        ("weak_tests", sum(result["tests"] for result in results.values())),
        ("weak_input_min_mv", min(result["input_min_v"] for result in results.values()) * 1e3),
        ("weak_input_max_mv", max(result["input_max_v"] for result in results.values()) * 1e3),
    ]
    return lines


def main():
    folder = pathlib.Path(environment("SIGNOFF_DIR")).resolve() / "resolution"
    vdd = float(environment("SIGNOFF_VDD"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    changes, judged, stop = plan()
    common = summer_common(folder, header, netlist, vdd)
    write_setup(folder, header, netlist, common, level_points(changes, -STRONG_V), stop)
    results = judge(ngspice(folder), vdd, changes, judged)
    check_inputs(results)
    for name, value in report(results) + [("summer_common_v", common)]:
        print(f"{name} = {value:.6g}")
    print_cost()


# ----------------------------------------------------------------------------
# Self-test on made-up waves
# ----------------------------------------------------------------------------
def made_up_waves(vdd, changes, judged, delays, stop, swap=None, stuck=None):
    """Ideal clocks at the estimated edges, levels as planned, and outputs
    that follow each level after the given delay (seconds) per sampler."""
    step = 4e-12
    count = int(stop / step)
    time = [index * step for index in range(count)]
    levels = level_points(changes, -STRONG_V)
    level_times = [moment for moment, _ in levels]
    level_values = [value for _, value in levels]
    waves = {"time": time}

    def ramp(moment, t, rising):
        share = min(max((t - moment) / 20e-12 + 0.5, 0.0), 1.0)
        return share if rising else 1 - share

    waves["v(sum_p)"], waves["v(sum_n)"] = [], []
    for t in time:
        value = interp(level_times, level_values, t)
        waves["v(sum_p)"].append(1.5 + value / 2)
        waves["v(sum_n)"].append(1.5 - value / 2)
    for name, clock_name, q_name, qb_name, quarter in SAMPLERS:
        edges = [CLOCK_START + BUFFER_DELAY + quarter * PERIOD / 4 + cycle * PERIOD
                 for cycle in range(int(stop / PERIOD) + 1)]
        clock = []
        for t in time:
            high = t >= edges[0] and (t - edges[0]) % PERIOD < PERIOD / 2
            clock.append(vdd if high else 0.0)
        waves[clock_name] = smooth(time, clock)
        decisions = []
        state = 0
        passed = 0
        for t in time:
            while passed < len(edges) and edges[passed] + delays[name] <= t:
                level = interp(level_times, level_values, edges[passed])
                state = 0 if stuck == name else int(level > 0)
                passed += 1
            decisions.append(state)
        q = [vdd * value for value in decisions]
        qb = [vdd * (1 - value) for value in decisions]
        if swap == name:
            q, qb = qb, q
        waves[q_name] = smooth(time, q)
        waves[qb_name] = smooth(time, qb)
    return waves


def interp(times, values, t):
    if t <= times[0]:
        return values[0]
    if t >= times[-1]:
        return values[-1]
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= t:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = (t - times[low]) / span if span > 0 else 0.0
    return values[low] + share * (values[high] - values[low])


def smooth(time, values):
    # a three-point average turns each step into a ramp of two time steps
    result = list(values)
    for index in range(1, len(values) - 1):
        result[index] = (values[index - 1] + values[index] + values[index + 1]) / 3
    return result


def self_test():
    failures = []
    vdd = 1.8
    changes, judged, stop = plan()
    delays = {"d0": 150e-12, "e0": 90e-12, "d1": 190e-12, "e1": 120e-12}

    # known delays come back within a time step or two
    results = judge(made_up_waves(vdd, changes, judged, delays, stop), vdd, changes, judged)
    for name, delay in delays.items():
        found = results[name]["resolution_s"]
        if abs(found - delay) > 6e-12 or results[name]["wrong"] != 0:
            failures.append(f"{name}: {found * 1e12:.1f} ps and {results[name]['wrong']} wrong "
                            f"for {delay * 1e12:.0f} ps and none")
        if results[name]["tests"] != 2 * REPEATS:
            failures.append(f"{name}: {results[name]['tests']} weak tests, {2 * REPEATS} planned")
    lines = dict(report(results))
    if abs(lines["resolution_ps"] - 190) > 6:
        failures.append(f"the worst resolution reads {lines['resolution_ps']:.1f} ps for 190 ps")
    try:
        check_inputs(results)
    except BenchError as error:
        failures.append(f"planned levels fail the input check: {error}")

    # the worst is picked in both orders
    swapped = {"d0": 190e-12, "e0": 90e-12, "d1": 150e-12, "e1": 120e-12}
    results = judge(made_up_waves(vdd, changes, judged, swapped, stop), vdd, changes, judged)
    if abs(dict(report(results))["resolution_ps"] - 190) > 6:
        failures.append("the worst resolution is not picked with d0 slowest")

    # swapped outputs and a stuck sampler count wrong decisions
    results = judge(made_up_waves(vdd, changes, judged, delays, stop, swap="e1"), vdd, changes, judged)
    if results["e1"]["wrong"] != len(judged["e1"]):
        failures.append(f"swapped e1 outputs give {results['e1']['wrong']} wrong decisions")
    results = judge(made_up_waves(vdd, changes, judged, delays, stop, stuck="d1"), vdd, changes, judged)
    if results["d1"]["wrong"] != sum(1 for _, level in judged["d1"] if level > 0):
        failures.append(f"a d1 stuck at 0 gives {results['d1']['wrong']} wrong decisions")

    # a level at half the planned weak one fails the input check
    results = {"d0": {"input_min_v": WEAK_V / 2, "input_max_v": WEAK_V}}
    try:
        check_inputs(results)
        failures.append("a 5 mV weak input passes the input check")
    except BenchError:
        pass

    # the rest run's common mode, and a log without it, twice or out of range
    if abs(printed_common("ngspice 1 -> print common\ncommon = 1.595100e+00\n", vdd) - 1.5951) > 1e-9:
        failures.append("printed_common misreads 1.5951 V")
    for text in ("common = \n", "nothing here\n", "common = 1.5\ncommon = 1.6\n", "common = 0.4\n"):
        try:
            printed_common(text, vdd)
            failures.append(f"printed_common passes {text!r}")
        except (BenchError, ValueError):
            pass

    # a missing column, a garbled file and a missing file fail
    waves = made_up_waves(vdd, changes, judged, delays, stop)
    del waves["v(e0_b)"]
    try:
        judge(waves, vdd, changes, judged)
        failures.append("a run without v(e0_b) was judged")
    except BenchError:
        pass
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "waves"
        path.write_text("time v(ck0)\n" + "".join(f"{i}e-12 0.0\n" for i in range(120)) + "1e-9 0.0 7\n")
        try:
            read_waves(path)
            failures.append("a garbled wave file was read")
        except BenchError:
            pass
        try:
            read_waves(pathlib.Path(folder) / "none")
            failures.append("a missing wave file was read")
        except BenchError:
            pass

    for failure in failures:
        print(f"sampler self-test: {failure}")
    return not failures


if __name__ == "__main__":
    if sys.argv[1:] == ["self-test"]:
        sys.exit(0 if self_test() else 1)
    try:
        main()
    except (BenchError, OSError, ValueError, KeyError, IndexError) as error:
        print(f"sampler: {error}", file=sys.stderr)
        sys.exit(1)
