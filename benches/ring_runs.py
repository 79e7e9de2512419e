# ============================================================================
# ring_runs.py  ring runs at fixed codes with lane loads
# ============================================================================

import math
import pathlib
import subprocess

RATE_HZ = 1.5e9
UI_S = 1.0 / RATE_HZ

# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------
STEP_S = 5e-12
STOP_S = 11e-9
LONG_STOP_S = 22e-9
FROM_S = 4.5e-9
MIN_PERIODS = 2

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

* flip-flop clocks of the detector, divider and demultiplexers
* Their gates stand as capacitance at about 1.7 fF/um, because the blocks
* themselves made each point four times slower: 22 um of detector and 8 um
* of divider on ck0, 12 um a demultiplexer (three on ck180).
Cff_ck0   ck0   0 55f
Cff_ck90  ck90  0 23f
Cff_ck180 ck180 0 69f
Cff_ck270 ck270 0 23f

* wires between blocks, as in the lane
Cw_ck0   ck0   0 20f
Cw_ck90  ck90  0 20f
Cw_ck180 ck180 0 20f
Cw_ck270 ck270 0 20f
Cw_d0    d0    0 5f
Cw_e0    e0    0 5f
Cw_d1    d1    0 5f
Cw_e1    e1    0 5f
Cw_m     m     0 5f
Cw_up    up    0 10f
Cw_dn    dn    0 10f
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


def deck_text(header, netlist, vdd, points, temp, stop):
    lines = ["* ring_runs  ring at fixed codes",
             f".include {header}",
             f".include {netlist}"]
    if temp is not None:
        lines.append(f".temp {float(temp):g}")
    lines.append(CIRCUIT.format(vdd=f"{vdd:.4f}",
                                sum_p=f"{vdd - SUMMER_DROP_V + SUMMER_DIFF_V / 2:.4f}",
                                sum_n=f"{vdd - SUMMER_DROP_V - SUMMER_DIFF_V / 2:.4f}",
                                ohms=SUMMER_OHMS))

    # codes
    first = code_levels(points[0], vdd)
    for node, level in first.items():
        lines.append(f"V{node} {node} 0 {level:.4f}")

    # A ring at its symmetric operating point never starts, so the first
    # stage is pulled apart. The operating point is solved (no uic) because
    # the ring's feedback node charges too slowly from a cold start.
    lines.append(f".ic v(ph0)=0 v(ph4)={vdd:.4f}")

    lines.append(".options klu")
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "set numdgt=12"]
    for index, point in enumerate(points):
        for node, level in code_levels(point, vdd).items():
            lines.append(f"alter v{node} dc = {level:.4f}")
        lines += [f"tran {STEP_S:g} {stop:g} 0 {STEP_S:g}",
                  f"wrdata point_{index} " + " ".join(f"v({name})" for name in CLOCKS),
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


def clock_figures(wave, vdd, start):
    time = wave["time"]
    rises, falls = {}, {}
    for name in CLOCKS:
        if name not in wave:
            raise RingRunError(f"{name} is missing from the waveform")
        rises[name] = crossings(time, wave[name], vdd / 2, True, start)
        falls[name] = crossings(time, wave[name], vdd / 2, False, start)
        needed = MIN_PERIODS if name == CLOCKS[0] else 1
        if len(rises[name]) < needed + 1:
            raise ShortRun(f"{name} has {max(len(rises[name]) - 1, 0)} whole periods, "
                           f"fewer than {needed}")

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
# Session
# ----------------------------------------------------------------------------
def session(folder, header, netlist, vdd, points, temp, stop):
    folder.mkdir(parents=True, exist_ok=True)
    for index in range(len(points)):
        (folder / f"point_{index}").unlink(missing_ok=True)

    deck = folder / "ring_runs.spice"
    deck.write_text(deck_text(header, netlist, vdd, points, temp, stop))
    log = folder / "ring_runs.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RingRunError(f"ngspice exited {result.returncode}; see {log}")
    for line in log.read_text(errors="replace").splitlines():
        lowered = line.lower().strip()
        if lowered.startswith("error") or "timestep too small" in lowered \
                or "simulation(s) aborted" in lowered or "no convergence" in lowered:
            raise RingRunError(f"ngspice: {line.strip()}; see {log}")

    results = []
    for index, point in enumerate(points):
        try:
            figures = clock_figures(read_wave(folder / f"point_{index}"), vdd, FROM_S)
        except ShortRun as error:
            figures = error
        except RingRunError as error:
            raise RingRunError(f"point {index} {dict(point)}: {error}")
        results.append(figures)
    return results


def measure(folder, header, netlist, vdd, points, temp=None):
    if not points:
        raise RingRunError("no points to run")
    folder = pathlib.Path(folder)
    vdd = float(vdd)
    results = session(folder, header, netlist, vdd, points, temp, STOP_S)

    # Points too slow for the short run are run once more, longer.
    slow = [index for index, figures in enumerate(results) if isinstance(figures, ShortRun)]
    if slow:
        again = session(folder / "long", header, netlist, vdd, [points[index] for index in slow],
                        temp, LONG_STOP_S)
        for index, figures in zip(slow, again):
            if isinstance(figures, ShortRun):
                raise RingRunError(f"point {index} {dict(points[index])}: {figures}")
            results[index] = figures
    return results
