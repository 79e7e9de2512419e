#!/usr/bin/env python3
# ============================================================================
# bbpd.py  phase detector votes behind real samplers
# ============================================================================

import pathlib
import random
import sys

from bench_env import BenchError, environment, print_cost
from wave_file import crossings, read_waves, run_deck, value_at  # noqa: F401

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "bbpd" / "bbpd.spice"

# ----------------------------------------------------------------------------
# Timing and source
# ----------------------------------------------------------------------------
PERIOD = 1.0 / 750e6
UI = PERIOD / 2
CLOCK_START = 0.3e-9
CLOCK_EDGE = 80e-12
# Estimated clock_buffer delay from the start of a phase source's edge to its
# clock at half supply, 200 ps at ff to 310 ps at ss. Each transition of the
# source is placed from it and must land at least GUARD from every sampler
# clock that the run measures.
BUFFER_DELAY = 255e-12
GUARD = 100e-12
# The samplers' clocks lag the detector's by this much. The samplers resolve
# 25 mV here, up to 29 ps sooner than the 10 mV of their specification (ss
# and -40 C), so the skew carries 40 ps over the 50 ps that the detector must
# tolerate.
SKEW = 90e-12

# At 10 and 15 mV the samplers sometimes decided wrongly at ff and -40 C.
OVERDRIVE = 0.025
COMMON_MODE_DROP = 0.3
SOURCE_EDGE = 40e-12

# ----------------------------------------------------------------------------
# Vote plan
# ----------------------------------------------------------------------------
# seed 1 holds every pair of votes, and 18 votes while enabled
PATTERN_SEED = 1
CYCLES = 36
FIRST_JUDGED = 3
DISABLED_FROM = 24
DISABLED_CYCLES = 5
TAIL_CYCLES = 3

# The detector's output for the votes of cycle n is judged over this span, in
# periods from the ck0 edge that opens cycle n. The votes are registered 1.5
# periods after that edge.
JUDGE_FROM = 1.9
JUDGE_TO = 2.5
# pd_en changes just after a judged window closes
ENABLE_EDGE = 1.55


def ngspice(folder):
    return run_deck(folder, DECK, "bbpd.log")


def extremes(time, values, start, stop):
    inside = [value for moment, value in zip(time, values) if start <= moment <= stop]
    inside += [value_at(time, values, start), value_at(time, values, stop)]
    return min(inside), max(inside)


def average(time, values, start, stop):
    area = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right > left:
            middle = (left + right) / 2
            area += value_at(time, values, middle) * (right - left)
    return area / (stop - start)


def edges_of(waves, name, level, count):
    found = crossings(waves["time"], waves[name], level, True)
    if len(found) < count:
        raise BenchError(f"{name} rises {len(found)} times, {count} expected")
    return found[:count]


# ----------------------------------------------------------------------------
# Bits and votes
# ----------------------------------------------------------------------------
def vote(before, edge, after):
    if before == after:
        return "none"
    return "up" if edge == after else "dn"


def combine(first, second):
    votes = {first, second} - {"none"}
    return votes.pop() if len(votes) == 1 else "none"


def pattern():
    # Bit 2n is d0 and bit 2n+1 is d1 of cycle n. Each transition gets its
    # own vote, and its edge sample follows from where the transition lies.
    # Four runs of five equal bits give cycles with no vote at all.
    chooser = random.Random(PATTERN_SEED)
    bits = [chooser.randint(0, 1) for _ in range(2 * CYCLES + 2)]
    for start in (8, 21, 40, 58):
        bits[start:start + 5] = [bits[start]] * 5
    kinds = [chooser.choice(("up", "dn")) for _ in range(len(bits) - 1)]
    edges = []
    for index in range(len(bits) - 1):
        if bits[index] == bits[index + 1]:
            edges.append(bits[index])
        else:
            edges.append(bits[index + 1] if kinds[index] == "up" else bits[index])
    return bits, edges, kinds


def expected_outputs(bits, edges):
    # Cycle n votes over d1[n-1], e1[n-1], d0[n], e0[n] and d1[n].
    outputs, pairs = {}, {}
    for cycle in range(1, CYCLES):
        first = vote(bits[2 * cycle - 1], edges[2 * cycle - 1], bits[2 * cycle])
        second = vote(bits[2 * cycle], edges[2 * cycle], bits[2 * cycle + 1])
        pairs[cycle] = (first, second)
        outputs[cycle] = combine(first, second)
    return outputs, pairs


def enabled(cycle):
    return not DISABLED_FROM <= cycle < DISABLED_FROM + DISABLED_CYCLES


# ----------------------------------------------------------------------------
# Deck set-up
# ----------------------------------------------------------------------------
def write_setup(folder, vdd, stop, source, enable):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    lines = [
        f".include {header}",
        f".include {netlist}",
        f".param tper={PERIOD:.9e} tclk={CLOCK_START:.4e} tedge={CLOCK_EDGE:.4e} tskew={SKEW:.4e}",
        f".csparam bench_stop = {stop:.6e}",
    ]
    for name, points in (("Vsrc_p src_p", source[0]), ("Vsrc_n src_n", source[1]),
                         ("Vpd_en pd_en_s", enable)):
        lines.append(f"{name} 0 pwl(")
        for moment, value in points:
            lines.append(f"+ {moment:.6e} {value:.6f}")
        lines.append("+ )")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "setup.spice").write_text("\n".join(lines) + "\n")


def level_source(vdd, changes, first):
    # changes: (time, new differential level), in time order
    common = vdd - COMMON_MODE_DROP
    points = [(0.0, first)]
    for moment, level in changes:
        points.append((moment - SOURCE_EDGE / 2, points[-1][1]))
        points.append((moment + SOURCE_EDGE / 2, level))
    positive = [(moment, common + level / 2) for moment, level in points]
    negative = [(moment, common - level / 2) for moment, level in points]
    return positive, negative


# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------
def main():
    folder = pathlib.Path(environment("SIGNOFF_DIR")).resolve()
    vdd = float(environment("SIGNOFF_VDD"))
    half = vdd / 2
    bits, edges, kinds = pattern()
    outputs, pairs = expected_outputs(bits, edges)

    # every pair of votes while enabled
    seen = {}
    for cycle, pair in pairs.items():
        if cycle >= FIRST_JUDGED and enabled(cycle):
            seen[pair] = seen.get(pair, 0) + 1
    if len(seen) != 9:
        raise BenchError(f"the pattern covers {len(seen)} of the 9 vote pairs")

    # Source: each transition lies midway between the data clock and the edge
    # clock (up) or between the edge clock and the next data clock (dn), well
    # outside each sampler's aperture.
    first = CLOCK_START + SKEW + BUFFER_DELAY
    data_clock = lambda index: first + index * UI
    edge_clock = lambda index: first + (index + 0.5) * UI
    changes = []
    for index in range(len(bits) - 1):
        if bits[index] == bits[index + 1]:
            continue
        if kinds[index] == "up":
            moment = (data_clock(index) + edge_clock(index)) / 2
        else:
            moment = (edge_clock(index) + data_clock(index + 1)) / 2
        changes.append((moment, OVERDRIVE if bits[index + 1] else -OVERDRIVE))
    source = level_source(vdd, changes, OVERDRIVE if bits[0] else -OVERDRIVE)

    # pd_en, low over the judged windows of the disabled cycles
    start = CLOCK_START + BUFFER_DELAY
    off = start + (DISABLED_FROM + ENABLE_EDGE) * PERIOD
    on = start + (DISABLED_FROM + DISABLED_CYCLES + ENABLE_EDGE) * PERIOD
    enable = [(0.0, vdd), (off, vdd), (off + 50e-12, 0.0), (on, 0.0), (on + 50e-12, vdd)]

    stop = CLOCK_START + (CYCLES + TAIL_CYCLES) * PERIOD
    run = folder / "votes"
    write_setup(run, vdd, stop, source, enable)
    waves = ngspice(run)
    time = waves["time"]
    found = {}

    def passes(name, rising):
        if (name, rising) not in found:
            found[(name, rising)] = crossings(time, waves[name], half, rising)
        return found[(name, rising)]

    # Detector and sampler clock edges, cycle by cycle
    count = CYCLES + TAIL_CYCLES - 1
    detector = {name: edges_of(waves, name, half, count)
                for name in ("v(clk)", "v(ck90d)", "v(ck180d)", "v(ck270d)")}
    samplers = {name: edges_of(waves, name, half, count)
                for name in ("v(ck0)", "v(ck90)", "v(ck180)", "v(ck270)")}

    # Samplers must decide the pattern, or the expected votes mean nothing
    clocks = sorted(moment for name in samplers for moment in samplers[name])
    for moment, level in changes:
        nearest = min(abs(moment - clock) for clock in clocks)
        if nearest < GUARD:
            raise BenchError(f"the source changes {nearest * 1e12:.0f} ps from a sampler clock "
                             f"at {moment * 1e9:.3f} ns")
    streams = [("v(d0)", "v(ck0)", "v(clk)", lambda n: bits[2 * n]),
               ("v(e0)", "v(ck90)", "v(ck90d)", lambda n: edges[2 * n]),
               ("v(d1)", "v(ck180)", "v(ck180d)", lambda n: bits[2 * n + 1]),
               ("v(e1)", "v(ck270)", "v(ck270d)", lambda n: edges[2 * n + 1])]
    clock_to_q, arrival = 0.0, 0.0
    for signal, own, reference, expected in streams:
        for cycle in range(1, CYCLES):
            clock = samplers[own][cycle]
            level = value_at(time, waves[signal], clock + 0.6 * PERIOD) > half
            if level != bool(expected(cycle)):
                raise BenchError(f"{signal} decided {int(level)} in cycle {cycle}, "
                                 f"the pattern holds {expected(cycle)}")
            if expected(cycle) == expected(cycle - 1):
                continue
            moved = [moment for moment in passes(signal, bool(expected(cycle)))
                     if clock < moment < clock + 0.6 * PERIOD]
            if not moved:
                raise BenchError(f"{signal} has no edge after its clock in cycle {cycle}")
            clock_to_q = max(clock_to_q, moved[0] - clock)
            arrival = max(arrival, moved[0] - detector[reference][cycle])

    # Votes
    wrong, lost, expected_votes = 0, 0, 0
    latency = 0.0
    clock = detector["v(clk)"]
    for cycle in range(FIRST_JUDGED, CYCLES):
        start = clock[cycle] + JUDGE_FROM * PERIOD
        stop = clock[cycle] + JUDGE_TO * PERIOD
        up_low, up_high = extremes(time, waves["v(up)"], start, stop)
        dn_low, dn_high = extremes(time, waves["v(dn)"], start, stop)
        want = outputs[cycle] if enabled(cycle) else "none"
        if want == "none":
            wrong += (up_high > half) or (dn_high > half)
            continue
        expected_votes += 1
        held, other = ((up_low, dn_high) if want == "up" else (dn_low, up_high))
        if other > half:
            wrong += 1
        elif held < half:
            lost += 1

        # Latency of each vote that starts from a quiet output, to the first
        # edge of up or dn, so that a reversed vote still has its latency
        if outputs.get(cycle - 1) == "none" and enabled(cycle - 1):
            rises = [moment for moment in passes("v(up)", True) + passes("v(dn)", True)
                     if clock[cycle] + 0.5 * PERIOD < moment < stop]
            if rises:
                latency = max(latency, min(rises) - clock[cycle])
    if latency == 0.0:
        raise BenchError("no vote from a quiet output reached up or dn, so latency is unknown")

    current = -average(time, waves["i(vvpd)"], clock[FIRST_JUDGED], clock[CYCLES - 1])

    report = [
        ("wrong_votes", wrong),
        ("lost_votes", lost),
        ("votes_expected", expected_votes),
        ("latency_ps", latency * 1e12),
        ("sampler_clock_to_q_ps", clock_to_q * 1e12),
        ("sample_arrival_ps", arrival * 1e12),
        ("late_margin_ps", (arrival - clock_to_q) * 1e12),
        ("supply_ua", current * 1e6),
    ]
    for name, value in report:
        print(f"{name} = {value:.6g}")
    print_cost()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, KeyError, IndexError, ZeroDivisionError) as error:
        print(f"bbpd: {error}", file=sys.stderr)
        sys.exit(1)
