#!/usr/bin/env python3
# ============================================================================
# demux.py  demultiplexer timing and word order at one corner
# ============================================================================
# Signoff runs this once for each corner, in $SIGNOFF_DIR, with the sampler,
# monitor, divider and demux in $SIGNOFF_NETLIST. It prints "name = value"
# lines and exits non-zero when a simulation or a measurement fails.

import bisect
import math
import pathlib
import re
import subprocess
import sys

from bench_env import BenchError, environment, print_cost

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "demux"

# ----------------------------------------------------------------------------
# Clocks, data and run plan
# ----------------------------------------------------------------------------
PERIOD_S = 1.0 / 750e6
UI_S = PERIOD_S / 2
SLOT_S = PERIOD_S / 4
FIRST_CK0_S = 1e-9
CLOCK_EDGE_S = 20e-12
DATA_EDGE_S = 50e-12
DATA_VPPD = 0.4
DATA_BELOW_VDD = 0.35
PRBS_ORDER = 7
# With this seed every stream's taps change at least six times on each side
# of the three word clock edges, whatever the divider's starting phase.
PRBS_SEED = 103
WORDS = 3
FIRST_WORD_PERIOD = 5
STOP_PERIODS = 15
MAX_LATENCY_PERIODS = 8
STEP_S = 10e-12
CURRENT_FILE = "demux_current.txt"
MIN_CURRENT_WORDS = 2

# Stream and its slot in the period: the samplers take ck0, ck90, ck180 and
# ck270, the monitor ck0 (streams.spice holds the wiring)
STREAMS = [
    ("d0", 0),
    ("e0", 1),
    ("d1", 2),
    ("e1", 3),
    ("m",  0),
]
TAPS = ["s1", "s2", "s3", "s4"]

# Word register characterisation: four flops, each in a word register of
# its own, taking setup with rising and falling data, then hold with each
# level. Offsets are searched between a failing and a passing bound, at the
# sources, by halving.
FAMILIES = [("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0)]
SEARCH_FAIL_S = {"setup": -100e-12, "hold": -300e-12}
SEARCH_PASS_S = {"setup": 300e-12, "hold": 300e-12}
SEARCH_STEPS = 8
SEARCH_GUARD_S = 3e-12
CHAR_FIRST_EDGE_S = 1e-9
CHAR_PERIOD_S = 2e-9
CHAR_STOP_S = 3.8e-9
PUSHOUT = 1.1


def ngspice(deck, folder):
    log = folder / (deck.stem + ".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {deck.name}; see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if "timestep too small" in lowered or "simulation(s) aborted" in lowered:
            raise BenchError(f"ngspice on {deck.name}: {line.strip()}; see {log}")
    return text


def printed(text):
    # Values of ngspice "print" lines, by name. Measures that found no
    # crossing print nothing and are left out.
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def prbs(order, seed, count):
    # x^7 + x^6 + 1 from the given non-zero state
    if order != 7:
        raise BenchError("only PRBS7 is built in")
    state = seed & 0x7F
    if state == 0:
        raise BenchError("PRBS seed must not be zero")
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def write_deck(folder, name, lines):
    deck = folder / name
    deck.write_text("\n".join(lines) + "\n")
    return deck


# ----------------------------------------------------------------------------
# Output flop setup and hold
# ----------------------------------------------------------------------------
def flop_times(header, netlist, folder, vdd):
    first = CHAR_FIRST_EDGE_S
    second = first + CHAR_PERIOD_S
    lines = ["* demux word register setup and hold",
             f".include {header}", f".include {netlist}",
             f"Vvdd vdd 0 {vdd}",
             f"Vck cks 0 pulse(0 {vdd} {first - 30e-12} 60p 60p {CHAR_PERIOD_S / 2 - 60e-12} {CHAR_PERIOD_S})",
             "Vlow low 0 0"]
    for index in range(4):
        lines += [f"Rck{index} cks ck{index} 100",
                  f"Cck{index} ck{index} 0 30f",
                  f"Xword{index} d{index} low low low ck{index} q{index} idle{index}_1 idle{index}_2 "
                  f"idle{index}_3 vdd 0 demux_word",
                  f"Vs{index} s{index} 0 pwl(0 0 1n 0)",
                  f"Xi{index} s{index} d{index} vdd 0 demux_tap",
                  f"Cd{index} d{index} 0 1f"]
        for bit in range(4):
            lines.append(f"Cq{index}_{bit} {'q' + str(index) if bit == 0 else f'idle{index}_{bit}'} 0 5f")

    # Each flop under test has a word register of its own, so that the four
    # searches do not disturb each other through a shared clock buffer.
    # The sources feed inverters, so each source is the complement of the
    # data level. Setup data changes offset before the second edge, hold data
    # offset after it.
    def alter(index, kind, level, offset):
        want, other = (0.0, vdd) if level else (vdd, 0.0)
        if kind == "setup":
            return [f"let ta = {second - 30e-12} - ({offset})",
                    f"let tb = {second + 30e-12} - ({offset})",
                    f"alter @vs{index}[pwl] = [ 0 {other} $&ta {other} $&tb {want} ]"]
        settle = first + CHAR_PERIOD_S / 2
        return [f"let ta = {second - 30e-12} + ({offset})",
                f"let tb = {second + 30e-12} + ({offset})",
                f"alter @vs{index}[pwl] = [ 0 {other} {settle} {other} {settle + 60e-12} {want} "
                f"$&ta {want} $&tb {other} ]"]

    def run(offsets):
        # offsets are ngspice expressions; returns the lines of one run
        block = []
        for index, (kind, level) in enumerate(FAMILIES):
            block += alter(index, kind, level, offsets[index])
        block += [f"tran 2p {CHAR_STOP_S}",
                  ]
        for index, (kind, level) in enumerate(FAMILIES):
            block += [f"meas tran tw{index} when v(xword{index}.w)=vh rise=2",
                      f"let tq{index} = 1",
                      f"meas tran tq{index} when v(q{index})=vh cross=1 from=tw{index}",
                      f"meas tran qe{index} find v(q{index}) at={CHAR_STOP_S - 10e-12}",
                      f"let ok{index} = abs(qe{index} - {level * vdd}) lt {0.1 * vdd}"]
        return block

    control = [".control", "set num_threads=1", "set numdgt=15", f"let vh = {vdd / 2}"]
    passing = [f"{SEARCH_PASS_S[kind]}" for kind, _ in FAMILIES]
    failing = [f"{SEARCH_FAIL_S[kind]}" for kind, _ in FAMILIES]

    # reference clock-to-q at the passing bounds, then the failing bounds
    control += run(passing)
    for index in range(4):
        control += [f"if ok{index} eq 0", f"echo \"wide offset fails {index}\"", "quit 1", "end",
                    f"let r = tq{index} - tw{index}", f"set ref{index} = \"$&r\"",
                    f"set lo{index} = \"{failing[index]}\"", f"set hi{index} = \"{passing[index]}\""]
    control += ["destroy all"]
    control += run(failing)
    for index in range(4):
        control += [f"if ok{index} ne 0", f"if tq{index} - tw{index} le {PUSHOUT} * $ref{index}",
                    f"echo \"narrow offset passes {index}\"", "quit 1", "end", "end"]
    control += ["destroy all"]

    # halving
    control += [f"repeat {SEARCH_STEPS}"]
    for index in range(4):
        control += [f"let mid = ($lo{index} + $hi{index}) / 2", f"set mid{index} = \"$&mid\""]
    control += run([f"$mid{index}" for index in range(4)])
    for index in range(4):
        control += [f"let good = ok{index} * (tq{index} - tw{index} le {PUSHOUT} * $ref{index})",
                    "if good", f"set hi{index} = \"$mid{index}\"", "else",
                    f"set lo{index} = \"$mid{index}\"", "end"]
    control += ["destroy all", "end"]

    # intervals at the pins for the passing offsets found, with a guard
    for index in range(4):
        control += [f"let fin = $hi{index} + {SEARCH_GUARD_S}", f"set fin{index} = \"$&fin\""]
    control += run([f"$fin{index}" for index in range(4)])
    for index, (kind, level) in enumerate(FAMILIES):
        control += [f"let good = ok{index} * (tq{index} - tw{index} le {PUSHOUT} * $ref{index})",
                    "if good eq 0", f"echo \"found offset fails {index}\"", "quit 1", "end"]
        if kind == "setup":
            control += [f"meas tran td{index} when v(d{index})=vh cross=1",
                        f"let need{index} = (tw{index} - td{index}) * 1e12"]
        else:
            control += [f"meas tran td{index} when v(d{index})=vh cross=2",
                        f"let need{index} = (td{index} - tw{index}) * 1e12"]
        control += [f"print need{index}"]
    control += [".endc", ".end"]
    text = ngspice(write_deck(folder, "flop.spice", lines + control), folder)
    values = printed(text)
    needs = []
    for index in range(4):
        if f"need{index}" not in values:
            raise BenchError(f"word register characterisation printed no need{index}; see flop.log")
        needs.append(values[f"need{index}"] * 1e-12)
    return max(needs[0], needs[1]), max(needs[2], needs[3])


# ----------------------------------------------------------------------------
# Samplers, divider and demuxes
# ----------------------------------------------------------------------------
def slot_source(bits, vdd):
    # Differential input holding one bit per quarter period, centred on the
    # sampler clock of its slot.
    vcm = vdd - DATA_BELOW_VDD
    half = DATA_VPPD / 4
    points_p, points_n = [(0.0, bits[0])], [(0.0, bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            boundary = FIRST_CK0_S + (index - 0.5) * SLOT_S
            for points in (points_p, points_n):
                points.append((boundary - DATA_EDGE_S / 2, bits[index - 1]))
                points.append((boundary + DATA_EDGE_S / 2, bits[index]))

    def pwl(points, sign):
        return " ".join(f"{time:.6e} {vcm + sign * half * (2 * bit - 1):.4f}" for time, bit in points)

    return [f"Vin_p in_ps 0 pwl({pwl(points_p, 1)})",
            f"Vin_n in_ns 0 pwl({pwl(points_n, -1)})"]


def metered_streams(text):
    # Gives each demultiplexer its own supply node behind a 0 V source, so
    # its current can be read apart from the samplers' and the divider's.
    lines, meters = [], []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("xdmx_") and words[-1].lower() == "demux":
            if len(words) != 12 or words[-3:-1] != ["vdd", "0"]:
                raise BenchError(f"demultiplexer line not understood: {line.strip()}")
            stream = words[0][len("xdmx_"):].lower()
            node = f"vdd_dmx_{stream}"
            lines.append(" ".join(words[:-3] + [node, "0", "demux"]))
            lines.append(f"Vi_dmx_{stream} vdd {node} 0")
            meters.append(stream)
        else:
            lines.append(line)
    if sorted(meters) != sorted(stream for stream, _ in STREAMS):
        raise BenchError(f"streams.spice holds demultiplexers {meters}, not one a stream")
    return "\n".join(lines) + "\n"


def read_currents(path, streams):
    # Supply current of each demultiplexer from the wrdata table, in amperes
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    rows = [row.split() for row in path.read_text().splitlines() if row.strip()]
    if len(rows) < 3:
        raise BenchError(f"{path.name} holds no current samples")
    names = [name.lower() for name in rows[0]]
    if names[0] != "time":
        raise BenchError(f"{path.name} has no vector names")
    keys = [name.removeprefix("i(").removesuffix(")").removesuffix("#branch") for name in names]
    columns = [[] for _ in names]
    for number, words in enumerate(rows[1:], start=2):
        if len(words) != len(names):
            raise BenchError(f"{path.name}:{number} has {len(words)} fields, not {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path.name}:{number} is not numeric")
        for column, value in zip(columns, values):
            column.append(value)
    currents = {}
    for stream in streams:
        key = f"vi_dmx_{stream}"
        if key not in keys:
            raise BenchError(f"{path.name} holds no current of demultiplexer {stream}")
        currents[stream] = columns[keys.index(key)]
    return columns[0], currents


def mean_current(times, values, start, stop):
    # Trapezoidal mean over [start, stop], the ends interpolated
    if not stop > start:
        raise BenchError(f"averaging window {start:g} to {stop:g} s is empty")
    if len(times) != len(values) or len(times) < 2:
        raise BenchError("current samples and times do not pair up")
    if start < times[0] or stop > times[-1]:
        raise BenchError(f"averaging window {start:g} to {stop:g} s leaves the run")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("current sample times do not rise")
    if not all(math.isfinite(value) for value in values):
        raise BenchError("a current sample is not finite")

    def at(time):
        index = bisect.bisect_right(times, time) - 1
        index = min(max(index, 0), len(times) - 2)
        share = (time - times[index]) / (times[index + 1] - times[index])
        return values[index] + share * (values[index + 1] - values[index])

    points = [(start, at(start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, at(stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def worst_current(currents):
    if not currents:
        raise BenchError("no demultiplexer current to compare")
    stream = max(currents, key=currents.get)
    return stream, currents[stream]


def main_deck(header, netlist, vdd, bits, stop, streams):
    lines = ["* demux bench, five streams from their samplers",
             f".include {header}", f".include {netlist}",
             f".include {streams}",
             f"Vvdd vdd 0 {vdd}"]
    for index, clock in enumerate(("ck0", "ck90", "ck180", "ck270")):
        delay = FIRST_CK0_S + index * SLOT_S - CLOCK_EDGE_S / 2
        lines.append(f"V{clock} {clock}_s 0 pulse(0 {vdd} {delay:.6e} {CLOCK_EDGE_S} {CLOCK_EDGE_S} "
                     f"{PERIOD_S / 2 - CLOCK_EDGE_S:.6e} {PERIOD_S:.6e})")
    lines += slot_source(bits, vdd)
    code = 32
    for index in range(6):
        lines.append(f"Vmon{index} mon{index} 0 {((code >> index) & 1) * vdd}")
    lines.append(".control")
    lines += ["set num_threads=1", f"tran {STEP_S} {stop}", f"let vh = {vdd / 2}"]
    lines += ["set wr_singlescale", "set wr_vecnames",
              f"wrdata {CURRENT_FILE} " + " ".join(f"i(vi_dmx_{stream})" for stream, _ in STREAMS)]

    # word clock edges, then per stream and tap the last change before each
    # word register edge and the first after it
    words = range(1, WORDS + 3)
    for word in words:
        lines.append(f"meas tran div4_{word} when v(div4)=vh rise={word} from={FIRST_CK0_S + 2 * PERIOD_S}")
        lines.append(f"print div4_{word}")
    for stream, _ in STREAMS:
        for word in words:
            edge = f"w_{stream}_{word}"
            lines.append(f"meas tran {edge} when v(xdmx_{stream}.xword.w)=vh rise=1 from=div4_{word}")
            lines.append(f"let before = {edge} - {PERIOD_S}")
            lines.append(f"let after = {edge} + {PERIOD_S}")
            lines.append(f"print {edge}")
            for tap in TAPS:
                lines.append(f"meas tran a_{stream}_{tap}_{word} when v(xdmx_{stream}.{tap})=vh cross=last "
                             f"from=$&before to=$&{edge}")
                lines.append(f"meas tran b_{stream}_{tap}_{word} when v(xdmx_{stream}.{tap})=vh cross=1 "
                             f"from=$&{edge} to=$&after")
                lines.append(f"print a_{stream}_{tap}_{word}")
                lines.append(f"print b_{stream}_{tap}_{word}")
            lines.append(f"let at = div4_{word} + {2 * UI_S}")
            for bit in range(4):
                lines.append(f"meas tran q_{stream}_{word}_{bit} find v({stream}q{bit}) at=$&at")
                lines.append(f"print q_{stream}_{word}_{bit}")
    lines += [".endc", ".end"]
    return lines


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = pathlib.Path(environment("SIGNOFF_DIR")).resolve()
    vdd = float(environment("SIGNOFF_VDD"))
    folder.mkdir(parents=True, exist_ok=True)

    setup_time, hold_time = flop_times(header, netlist, folder, vdd)

    stop = FIRST_CK0_S + STOP_PERIODS * PERIOD_S
    slots = int(stop / SLOT_S) + 8
    bits = prbs(PRBS_ORDER, PRBS_SEED, slots)
    streams = folder / "streams_metered.spice"
    streams.write_text(metered_streams((DECKS / "streams.spice").read_text()))
    (folder / CURRENT_FILE).unlink(missing_ok=True)
    deck = write_deck(folder, "demux.spice", main_deck(header, netlist, vdd, bits, stop, streams))
    values = printed(ngspice(deck, folder))

    # Words whose sampling instant lies inside the run and whose bits were
    # all sampled; a word leaves the register five periods after its first bit
    words = []
    for word in range(1, WORDS + 2):
        edge = values.get(f"div4_{word}")
        if edge is None or edge + 2 * UI_S > stop - 50e-12:
            break
        period = int((edge - FIRST_CK0_S) // PERIOD_S)
        if period >= FIRST_WORD_PERIOD:
            words.append((word, period))
    if len(words) < WORDS:
        raise BenchError(f"only {len(words)} words fall inside the run, {WORDS} wanted")
    words = words[:WORDS]

    # Word order: at one latency for all five streams, D0 q0 at the ck0 edge
    # of that many periods before the word's div4 edge
    def errors_at(latency, stream_slot=None):
        count, compared = 0, 0
        for word, period in words:
            for stream, slot in STREAMS:
                if stream_slot is not None and stream_slot[0] == stream:
                    slot = stream_slot[1]
                for bit in range(4):
                    index = 4 * (period - latency + bit) + slot
                    if index < 0 or index >= len(bits):
                        return None, 0
                    sampled = values.get(f"q_{stream}_{word}_{bit}")
                    if sampled is None:
                        raise BenchError(f"output {stream}q{bit} of word {word} not sampled")
                    count += (sampled > vdd / 2) != bool(bits[index])
                    compared += 1
        return count, compared

    best = None
    for latency in range(MAX_LATENCY_PERIODS + 1):
        count, compared = errors_at(latency)
        if count is not None and (best is None or count < best[1]):
            best = (latency, count, compared)
    if best is None:
        raise BenchError("no latency places the words inside the pattern")
    latency, errors, compared = best

    # The pattern must tell a stream one period off, or half a period (the
    # neighbouring slot) off, from the right one.
    for stream, slot in STREAMS:
        for wrong in ((slot + 2) % 4, slot - 4, slot + 4):
            count, _ = errors_at(latency, (stream, wrong))
            if count is not None and count == errors:
                raise BenchError(f"the pattern does not tell {stream} from its slot {wrong}")

    # Timing into the word register, worst over streams, taps and words
    setup_slack, hold_slack = {}, {}
    for stream, _ in STREAMS:
        before, after = [], []
        for word, _ in words:
            edge = values.get(f"w_{stream}_{word}")
            if edge is None:
                raise BenchError(f"word register clock of {stream} not found at word {word}")
            for tap in TAPS:
                if f"a_{stream}_{tap}_{word}" in values:
                    before.append(edge - values[f"a_{stream}_{tap}_{word}"])
                if f"b_{stream}_{tap}_{word}" in values:
                    after.append(values[f"b_{stream}_{tap}_{word}"] - edge)
        if len(before) < 4 or len(after) < 4:
            raise BenchError(f"stream {stream}: too few tap changes near the word clock")
        setup_slack[stream] = min(before) * 1e12
        hold_slack[stream] = min(after) * 1e12

    # Supply current over the whole word periods between measured div4 edges
    edges = []
    for word in range(1, WORDS + 3):
        if f"div4_{word}" not in values:
            break
        edges.append(values[f"div4_{word}"])
    if len(edges) - 1 < MIN_CURRENT_WORDS:
        raise BenchError(f"only {max(len(edges) - 1, 0)} whole word periods in the run for the current")
    times, currents = read_currents(folder / CURRENT_FILE, [stream for stream, _ in STREAMS])
    current_ma = {stream: mean_current(times, currents[stream], edges[0], edges[-1]) * 1e3
                  for stream, _ in STREAMS}
    for stream, value in current_ma.items():
        if not value > 0:
            raise BenchError(f"demultiplexer {stream} draws {value:g} mA, not a supply current")

    report = [("setup_margin_ps", min(setup_slack.values()) - setup_time * 1e12),
              ("hold_margin_ps", min(hold_slack.values()) - hold_time * 1e12),
              ("errors", errors),
              ("compared_bits", compared),
              ("latency_periods", latency),
              ("flop_setup_ps", setup_time * 1e12),
              ("flop_hold_ps", hold_time * 1e12),
              ("current_ma", worst_current(current_ma)[1]),
              ("current_words", len(edges) - 1)]
    for stream, _ in STREAMS:
        report.append((f"setup_slack_{stream}_ps", setup_slack[stream]))
        report.append((f"hold_slack_{stream}_ps", hold_slack[stream]))
        report.append((f"current_{stream}_ma", current_ma[stream]))
    for name, value in report:
        print(f"{name} = {value:.6g}")
    print_cost()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, KeyError) as error:
        print(f"demux: {error}", file=sys.stderr)
        sys.exit(1)
