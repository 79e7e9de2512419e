# ============================================================================
# ring_runs.py  ring runs at fixed codes with lane loads
# ============================================================================

import concurrent.futures
import math
import pathlib
import re
import subprocess
import threading

RATE_HZ = 1.5e9
UI_S = 1.0 / RATE_HZ

# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------
STEP_S = 5e-12
HOLD_S = 2.5e-9
RELEASE_S = 1.5e-9
FROM_S = 4e-9
MIN_PERIODS = 2
CLOCK_PERIODS = 3
STOP_S = 16e-9
LONG_STOP_S = 32e-9

# dn toggled by the detector, asserted in every other cycle of ck0 from the
# release of the bias hold, read over whole toggling periods. The fine and
# integ feedback follows the mean of dn with a time constant of about 25 ns
# (ss, band 31), so the reading starts at 80 ns. Read from 6 ns, the mean
# step was 0.08% of the frequency smaller than its settled value.
TOGGLE_START_S = 4e-9
TOGGLE_FROM_S = 80e-9
TOGGLE_EDGE_S = 40e-12
TOGGLE_PERIODS = 16
TOGGLE_STOP_S = 104e-9
HELD_NODES = ("ctlp", "ctln", "fb", "ffb")
HOLD_FARADS = 100e-12

CODE_WIDTHS = (("band", 5), ("fine", 8), ("integ", 6))
CLOCKS = ("ck0", "ck90", "ck180", "ck270")

# Summer output as the samplers see it: 1.55 V common mode at 1.8 V behind
# the summer's 600 ohm loads, with a steady 200 mV difference.
SUMMER_DROP_V = 0.25
SUMMER_DIFF_V = 0.2
SUMMER_OHMS = 600


class RingRunError(Exception):
    pass


class ShortRun(RingRunError):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# Flip-flop clock gates of the detector, divider and demultiplexers stand
# as capacitance at about 1.7 fF/um, because the blocks themselves made
# each point four times slower: 22 um of detector and 8 um of divider on
# ck0, 12 um a demultiplexer (three on ck180).
CLOCK_LOADS = """\
* flip-flop clocks of the detector, divider and demultiplexers
Cff_ck0   ck0   0 55f
Cff_ck90  ck90  0 23f
Cff_ck180 ck180 0 69f
Cff_ck270 ck270 0 23f

* wires between blocks, as in the lane
Cw_ck0   ck0   0 20f
Cw_ck90  ck90  0 20f
Cw_ck180 ck180 0 20f
Cw_ck270 ck270 0 20f
"""

CIRCUIT = """\
Vvdd vdd 0 {vdd}

* ring with the lane's bias, buffer and clock loads
Xbias  vdd 0 nbias_cml nbias_hys nbias_ring bias
Xring  band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+      integ0 integ1 integ2 integ3 integ4 integ5 up dn nbias_ring
+      ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring
Xckbuf ph0 ph2 ph4 ph6 ck0 ck90 ck180 ck270 vdd 0 clock_buffer

* samplers and monitor on their clocks
Vsum_p sum_ps 0 {sum_p}
Vsum_n sum_ns 0 {sum_n}
Rsum_p sum_ps sum_p {ohms}
Rsum_n sum_ns sum_n {ohms}
Xd0   sum_p sum_n ck0   d0 d0_b vdd 0 sampler
Xe0   sum_p sum_n ck90  e0 e0_b vdd 0 sampler
Xd1   sum_p sum_n ck180 d1 d1_b vdd 0 sampler
Xe1   sum_p sum_n ck270 e1 e1_b vdd 0 sampler
Xmon  sum_p sum_n ck0 mon0 mon1 mon2 mon3 mon4 mon5 m m_b vdd 0 monitor
Vmon0 mon0 0 0
Vmon1 mon1 0 0
Vmon2 mon2 0 0
Vmon3 mon3 0 0
Vmon4 mon4 0 0
Vmon5 mon5 0 {vdd}

""" + CLOCK_LOADS + """\
Cw_d0    d0    0 5f
Cw_e0    e0    0 5f
Cw_d1    d1    0 5f
Cw_e1    e1    0 5f
Cw_m     m     0 5f
Cw_up    up    0 10f
Cw_dn    dn    0 10f
"""

# Frequency-only points. The bias block's output stands as a source at its
# own operating point, and the sampler and monitor clock gates as
# capacitance at 1.7 fF/um (11.7 um a sampler, 32 um the monitor). A point
# runs 2.7 times faster, and its frequency moved by 0.001% at most.
LIGHT_CIRCUIT = """\
Vvdd vdd 0 {vdd}

* ring with the lane's bias level, buffer and clock loads
Vnbias nbias_ring 0 {nbias}
Xring  band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+      integ0 integ1 integ2 integ3 integ4 integ5 up dn nbias_ring
+      ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring
Xckbuf ph0 ph2 ph4 ph6 ck0 ck90 ck180 ck270 vdd 0 clock_buffer

* sampler and monitor clock inputs
Cin_ck0   ck0   0 74f
Cin_ck90  ck90  0 20f
Cin_ck180 ck180 0 20f
Cin_ck270 ck270 0 20f

""" + CLOCK_LOADS + """\
Cw_up    up    0 10f
Cw_dn    dn    0 10f
"""

BIAS_DECK = """\
* ring_runs  bias block operating point
.include {header}
.include {netlist}
{temp}
Vvdd vdd 0 {vdd}
Xbias vdd 0 nbias_cml nbias_hys nbias_ring bias
.options klu
.control
set num_threads=1
set numdgt=12
op
let level = v(nbias_ring)
print level
quit
.endc
.end
"""


def bits_of(value, width):
    return [(value >> index) & 1 for index in range(width)]


def code_levels(point, vdd):
    levels = {}
    for name, width in CODE_WIDTHS:
        value = int(point[name])
        if not 0 <= value < (1 << width):
            raise RingRunError(f"{name} code {value} is outside {width} bits")
        for index, bit in enumerate(bits_of(value, width)):
            levels[f"{name}{index}"] = bit * vdd
    for name in ("up", "dn"):
        value = int(point[name])
        if value not in (0, 1):
            raise RingRunError(f"{name} must be 0 or 1, not {value}")
        levels[name] = value * vdd
    return levels


def toggle_source(vdd, period):
    # dn high for one ring period, low for the next
    if not (period > 4 * TOGGLE_EDGE_S and math.isfinite(period)):
        raise RingRunError(f"dn toggling period {period} s is too short")
    width = period / 2 - TOGGLE_EDGE_S
    return (f"Vdn dn 0 PULSE(0 {vdd:.4f} {TOGGLE_START_S:g} {TOGGLE_EDGE_S:g} {TOGGLE_EDGE_S:g} "
            f"{width:.9g} {period:.9g})")


def deck_text(header, netlist, vdd, points, temp, stop, nbias=None, toggle=None):
    # nbias None runs the loaded deck, a level the light one. toggle is the
    # period of dn's toggling, for a session of one point.
    if toggle is not None and len(points) != 1:
        raise RingRunError("a toggled dn session runs one point")
    lines = ["* ring_runs  ring at fixed codes",
             f".include {header}",
             f".include {netlist}"]
    if temp is not None:
        lines.append(f".temp {float(temp):g}")
    if nbias is None:
        lines.append(CIRCUIT.format(vdd=f"{vdd:.4f}",
                                    sum_p=f"{vdd - SUMMER_DROP_V + SUMMER_DIFF_V / 2:.4f}",
                                    sum_n=f"{vdd - SUMMER_DROP_V - SUMMER_DIFF_V / 2:.4f}",
                                    ohms=SUMMER_OHMS))
        saved = CLOCKS
    else:
        lines.append(LIGHT_CIRCUIT.format(vdd=f"{vdd:.4f}", nbias=f"{nbias:.12g}"))
        saved = CLOCKS[:1]

    # codes
    first = code_levels(points[0], vdd)
    for node, level in first.items():
        if node == "dn" and toggle is not None:
            lines.append(toggle_source(vdd, toggle))
        else:
            lines.append(f"V{node} {node} 0 {level:.4f}")

    # A ring at its symmetric operating point never starts, so the first
    # stage is pulled apart. The operating point is solved (no uic) because
    # the ring's feedback node charges too slowly from a cold start.
    lines.append(f".ic v(ph0)=0 v(ph4)={vdd:.4f}")

    # The first edges kick the starving rails, which recover in 1 to 3 ns,
    # and the feedback nodes, which take far longer. Read from 4.5 ns
    # without help, slow points came out up to 0.24% fast. Each of these
    # nodes is held at its operating point by a large capacitor while the
    # ring starts, and the hold's conductance then fades by 12 decades.
    lines.append("* bias hold while the ring starts")
    for node in HELD_NODES:
        fade = f"exp(-27.6*min(max(time-{HOLD_S:g},0)/{RELEASE_S:g},1))"
        lines += [f"Bhold_{node} xring.{node} held_{node} I=(v(xring.{node})-v(held_{node}))*{fade}",
                  f"Chold_{node} held_{node} 0 {HOLD_FARADS:g}"]

    # The run ends at the ck0 edge that completes the periods wanted.
    periods = MIN_PERIODS if nbias is not None else CLOCK_PERIODS
    start = FROM_S
    if toggle is not None:
        periods, start = TOGGLE_PERIODS, TOGGLE_FROM_S
    lines.append(f".meas tran ring_end WHEN v(ck0)={vdd / 2:.4f} RISE={periods + 1} TD={start:g}")
    lines.append(".options klu autostop")
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "set numdgt=12"]
    for index, point in enumerate(points):
        for node, level in code_levels(point, vdd).items():
            if not (node == "dn" and toggle is not None):
                lines.append(f"alter v{node} dc = {level:.4f}")
        lines += [f"tran {STEP_S:g} {stop:g} 0 {STEP_S:g}",
                  f"wrdata point_{index} " + " ".join(f"v({name})" for name in saved),
                  "set run_plot = $curplot",
                  "setplot const",
                  "destroy $run_plot"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Waveform figures
# ----------------------------------------------------------------------------
def read_wave(path):
    if not path.exists():
        raise RingRunError(f"{path} was not written")
    rows = path.read_text().split("\n")
    names = rows[0].split()
    if len(names) < 2 or names[0].lower() != "time":
        raise RingRunError(f"{path} has no vector names")
    columns = [[] for _ in names]
    for number, row in enumerate(rows[1:], start=2):
        words = row.split()
        if not words:
            continue
        if len(words) != len(names):
            raise RingRunError(f"{path}:{number} has {len(words)} fields, not {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RingRunError(f"{path}:{number} is not numeric")
        for column, value in zip(columns, values):
            column.append(value)
    wave = {}
    for name, column in zip(names, columns):
        key = name.lower()
        if key.startswith("v(") and key.endswith(")"):
            key = key[2:-1]
        wave[key] = column
    return wave


def crossings(time, values, threshold, rising, start):
    edges = []
    for k in range(1, len(time)):
        if time[k] < start:
            continue
        before, after = values[k - 1] - threshold, values[k] - threshold
        crossed = (before < 0 <= after) if rising else (before >= 0 > after)
        if crossed:
            share = before / (before - after)
            edges.append(time[k - 1] + share * (time[k] - time[k - 1]))
    return edges


def next_after(edges, moment):
    for edge in edges:
        if edge > moment:
            return edge
    return None


def clock_edges(wave, name, vdd, start, needed):
    if name not in wave:
        raise RingRunError(f"{name} is missing from the waveform")
    rises = crossings(wave["time"], wave[name], vdd / 2, True, start)
    if len(rises) < needed + 1:
        raise ShortRun(f"{name} has {max(len(rises) - 1, 0)} whole periods, fewer than {needed}")
    return rises


def frequency(wave, vdd, start):
    # mean period of ck0 over the whole rising edges after start
    ck0 = clock_edges(wave, CLOCKS[0], vdd, start, MIN_PERIODS)
    figures = {"freq_hz": (len(ck0) - 1) / (ck0[-1] - ck0[0])}
    if not math.isfinite(figures["freq_hz"]):
        raise RingRunError("freq_hz is not finite")
    return figures


def toggled_frequency(wave, vdd, start):
    # mean frequency of ck0 over an even count of periods, whole periods of
    # dn's toggling
    ck0 = clock_edges(wave, CLOCKS[0], vdd, start, TOGGLE_PERIODS)
    count = len(ck0) - 1
    count -= count % 2
    figures = {"freq_hz": count / (ck0[count] - ck0[0]), "periods": count}
    if not math.isfinite(figures["freq_hz"]):
        raise RingRunError("freq_hz is not finite")
    return figures


def clock_figures(wave, vdd, start):
    time = wave["time"]
    rises, falls = {}, {}
    for name in CLOCKS:
        rises[name] = clock_edges(wave, name, vdd, start, CLOCK_PERIODS if name == CLOCKS[0] else 1)
        falls[name] = crossings(time, wave[name], vdd / 2, False, start)

    ck0 = rises["ck0"]
    period = (ck0[-1] - ck0[0]) / (len(ck0) - 1)

    # duty of the clock furthest from 50%
    duty = None
    for name in CLOCKS:
        shares = []
        for rise, following in zip(rises[name], rises[name][1:]):
            fall = next_after(falls[name], rise)
            if fall is not None and fall < following:
                shares.append((fall - rise) / (following - rise))
        if not shares:
            raise RingRunError(f"{name} has no whole period with a falling edge")
        value = 100.0 * sum(shares) / len(shares)
        if duty is None or abs(value - 50.0) > abs(duty - 50.0):
            duty = value

    # rising edges after ck0's, in UI of the link, and spacing around the ring
    delays = {}
    for name in CLOCKS[1:]:
        gaps = []
        for rise in ck0[:-1]:
            edge = next_after(rises[name], rise)
            if edge is not None:
                gaps.append(edge - rise)
        if not gaps:
            raise RingRunError(f"{name} has no rising edge after ck0's")
        delays[name] = sum(gaps) / len(gaps)

    worst = 0.0
    for index, name in enumerate(CLOCKS):
        following = CLOCKS[(index + 1) % len(CLOCKS)]
        gaps = []
        for rise in rises[name]:
            edge = next_after(rises[following], rise)
            if edge is not None:
                gaps.append(edge - rise)
        if not gaps:
            raise RingRunError(f"no {following} edge after {name}")
        spacing = sum(gaps) / len(gaps)
        worst = max(worst, abs(spacing - period / 4) / (period / 2))

    figures = {"freq_hz": 1.0 / period,
               "quadrature_error_ui": worst,
               "duty_pct": duty,
               "ck90_ui": delays["ck90"] / UI_S,
               "ck180_ui": delays["ck180"] / UI_S,
               "ck270_ui": delays["ck270"] / UI_S}
    for name, value in figures.items():
        if not math.isfinite(value):
            raise RingRunError(f"{name} is not finite")
    return figures


# ----------------------------------------------------------------------------
# Sessions
# ----------------------------------------------------------------------------
def run_ngspice(folder, deck_name, text):
    deck = folder / deck_name
    deck.write_text(text)
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RingRunError(f"ngspice exited {result.returncode}; see {log}")
    lines = log.read_text(errors="replace").splitlines()
    check_log(lines, log)
    return lines


def check_log(lines, log):
    for line in lines:
        lowered = line.lower().strip()

        # The end measure fails on a point too slow for the stop time, which
        # then runs to that time. No figure rests on it.
        if "ring_end" in lowered:
            continue
        if lowered.startswith("error") or "timestep too small" in lowered \
                or "simulation(s) aborted" in lowered or "no convergence" in lowered \
                or "singular matrix" in lowered:
            raise RingRunError(f"ngspice: {line.strip()}; see {log}")


BIAS_LEVELS = {}
BIAS_LOCK = threading.Lock()


def bias_level(folder, header, netlist, vdd, temp):
    # one operating point for every session at the same corner and temperature
    with BIAS_LOCK:
        found = (str(header), str(netlist), vdd, None if temp is None else float(temp))
        if found not in BIAS_LEVELS:
            BIAS_LEVELS[found] = solve_bias(folder, header, netlist, vdd, temp)
        return BIAS_LEVELS[found]


def solve_bias(folder, header, netlist, vdd, temp):
    folder.mkdir(parents=True, exist_ok=True)
    text = BIAS_DECK.format(header=header, netlist=netlist, vdd=f"{vdd:.4f}",
                            temp="" if temp is None else f".temp {float(temp):g}")
    found = [line for line in run_ngspice(folder, "bias_op.spice", text)
             if re.match(r"\s*level\s*=", line)]
    if len(found) != 1:
        raise RingRunError(f"the bias operating point printed {len(found)} levels; see {folder}")
    level = float(found[0].split("=")[1])
    if not 0 < level < vdd:
        raise RingRunError(f"nbias_ring at {level} V is outside the supply")
    return level


def check_held_nodes(netlist):
    # A held node missing from the ring would be a new, floating node.
    text = pathlib.Path(netlist).read_text(errors="replace")
    body = re.search(r"^\.subckt\s+ring\s.*?^\.ends", text, re.I | re.M | re.S)
    if body is None:
        raise RingRunError(f"{netlist} holds no ring subcircuit")
    words = set(re.findall(r"[\w.]+", body.group(0).lower()))
    missing = [node for node in HELD_NODES if node not in words]
    if missing:
        raise RingRunError(f"the ring in {netlist} has no node {', '.join(missing)} to hold")


def session(folder, header, netlist, vdd, points, temp, stop, nbias=None):
    check_held_nodes(netlist)
    folder.mkdir(parents=True, exist_ok=True)
    for index in range(len(points)):
        (folder / f"point_{index}").unlink(missing_ok=True)
    run_ngspice(folder, "ring_runs.spice", deck_text(header, netlist, vdd, points, temp, stop, nbias))

    reader = clock_figures if nbias is None else frequency
    results = []
    for index, point in enumerate(points):
        try:
            figures = reader(read_wave(folder / f"point_{index}"), vdd, FROM_S)
        except ShortRun as error:
            figures = error
        except RingRunError as error:
            raise RingRunError(f"point {index} {dict(point)}: {error}")
        results.append(figures)
    return results


def toggled(folder, header, netlist, vdd, point, temp, period):
    # One light point with dn toggled at the vote rate, period being the ring
    # period times two.
    folder = pathlib.Path(folder)
    check_held_nodes(netlist)
    nbias = bias_level(folder / "bias", header, netlist, float(vdd), temp)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "point_0").unlink(missing_ok=True)
    run_ngspice(folder, "ring_toggled.spice",
                deck_text(header, netlist, float(vdd), [point], temp, TOGGLE_STOP_S, nbias, toggle=period))
    return toggled_frequency(read_wave(folder / "point_0"), float(vdd), TOGGLE_FROM_S)


def measured(folder, header, netlist, vdd, points, temp, nbias):
    results = session(folder, header, netlist, vdd, points, temp, STOP_S, nbias)

    # Points too slow for the short run are run once more, longer.
    slow = [index for index, figures in enumerate(results) if isinstance(figures, ShortRun)]
    if slow:
        again = session(folder / "long", header, netlist, vdd, [points[index] for index in slow],
                        temp, LONG_STOP_S, nbias)
        for index, figures in zip(slow, again):
            if isinstance(figures, ShortRun):
                raise RingRunError(f"point {index} {dict(points[index])}: {figures}")
            results[index] = figures
    return results


def shares(indices, count):
    # contiguous runs of nearly equal length
    count = max(1, min(count, len(indices)))
    size, extra = divmod(len(indices), count)
    parts, start = [], 0
    for part in range(count):
        end = start + size + (1 if part < extra else 0)
        parts.append(indices[start:end])
        start = end
    return parts


def measure(folder, header, netlist, vdd, points, temp=None, clocks=True, jobs=1):
    # clocks: True or False for every point, or the indices of the points
    # that need clock figures. The others return freq_hz alone.
    if not points:
        raise RingRunError("no points to run")
    if int(jobs) < 1:
        raise RingRunError(f"jobs must be at least 1, not {jobs}")
    folder = pathlib.Path(folder)
    vdd = float(vdd)
    if clocks is True or clocks is False:
        wanted = set(range(len(points))) if clocks else set()
    else:
        wanted = {int(index) for index in clocks}
        if not wanted <= set(range(len(points))):
            raise RingRunError(f"clock indices {sorted(wanted)} fall outside {len(points)} points")

    loaded = [index for index in range(len(points)) if index in wanted]
    light = [index for index in range(len(points)) if index not in wanted]
    nbias = bias_level(folder / "bias", header, netlist, vdd, temp) if light else None

    tasks = [(folder / f"clocks_{part}", group, None) for part, group in enumerate(shares(loaded, jobs))
             if group]
    tasks += [(folder / f"freq_{part}", group, nbias) for part, group in enumerate(shares(light, jobs))
              if group]

    def run(task):
        where, group, level = task
        return group, measured(where, header, netlist, vdd, [points[index] for index in group],
                               temp, level)

    results = [None] * len(points)
    with concurrent.futures.ThreadPoolExecutor(int(jobs)) as pool:
        for group, figures in pool.map(run, tasks):
            for index, value in zip(group, figures):
                results[index] = value
    return results
