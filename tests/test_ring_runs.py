#!/usr/bin/env python3
# ============================================================================
# test_ring_runs.py  edge, clock and plan checks of ring_runs
# ============================================================================

import pathlib
import sys
import tempfile
import traceback

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import ring_runs  # noqa: E402

VDD = 1.8
FREQ_HZ = 750e6
PERIOD_S = 1.0 / FREQ_HZ
EDGE_S = 20e-12
SAMPLE_S = 1e-12
STOP_S = 11e-9


# ----------------------------------------------------------------------------
# Synthetic clocks
# ----------------------------------------------------------------------------
def level(moment, delay, duty):
    # trapezoid clock, rising through VDD/2 at delay + k * period and
    # falling through it duty later
    phase = (moment - delay) % PERIOD_S
    high = duty * PERIOD_S
    if phase < EDGE_S / 2:
        return VDD * (0.5 + phase / EDGE_S)
    if phase < high - EDGE_S / 2:
        return VDD
    if phase < high + EDGE_S / 2:
        return VDD * (0.5 - (phase - high) / EDGE_S)
    if phase < PERIOD_S - EDGE_S / 2:
        return 0.0
    return VDD * (0.5 + (phase - PERIOD_S) / EDGE_S)


def clock_file(folder, name, shifts=None, duties=None, stop=STOP_S, columns=ring_runs.CLOCKS):
    shifts = shifts or {}
    duties = duties or {}
    rows = ["time " + " ".join(f"v({clock})" for clock in columns)]
    count = int(round(stop / SAMPLE_S))
    for step in range(count + 1):
        moment = step * SAMPLE_S
        values = []
        for index, clock in enumerate(columns):
            delay = 0.3e-9 + index * PERIOD_S / 4 + shifts.get(clock, 0.0)
            values.append(level(moment, delay, duties.get(clock, 0.5)))
        rows.append(f"{moment:.12e} " + " ".join(f"{value:.9e}" for value in values))
    path = folder / name
    path.write_text("\n".join(rows) + "\n")
    return path


def figures_of(path):
    return ring_runs.clock_figures(ring_runs.read_wave(path), VDD, ring_runs.FROM_S)


def near(value, expected, tolerance, label):
    if abs(value - expected) > tolerance:
        raise AssertionError(f"{label} is {value!r}, expected {expected!r} within {tolerance}")


def raises(error, action, label):
    try:
        action()
    except error:
        return
    raise AssertionError(f"{label} did not raise {error.__name__}")


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
def test_ideal_clocks(folder):
    figures = figures_of(clock_file(folder, "ideal"))
    near(figures["freq_hz"], FREQ_HZ, FREQ_HZ * 1e-7, "frequency")
    near(figures["quadrature_error_ui"], 0.0, 1e-6, "quadrature error")
    near(figures["duty_pct"], 50.0, 1e-4, "duty")
    near(figures["ck90_ui"], 0.5, 1e-5, "ck90")
    near(figures["ck180_ui"], 1.0, 1e-5, "ck180")
    near(figures["ck270_ui"], 1.5, 1e-5, "ck270")


def test_frequency_alone(folder):
    path = clock_file(folder, "ck0_only", columns=("ck0",))
    figures = ring_runs.frequency(ring_runs.read_wave(path), VDD, ring_runs.FROM_S)
    near(figures["freq_hz"], FREQ_HZ, FREQ_HZ * 1e-7, "frequency from ck0 alone")
    if set(figures) != {"freq_hz"}:
        raise AssertionError(f"a frequency-only point returned {sorted(figures)}")

    # clock figures need every clock
    raises(ring_runs.RingRunError, lambda: figures_of(path), "clock figures without ck90")


def test_known_quadrature(folder):
    # ck90 late by 0.01 UI: ck0 to ck90 and ck90 to ck180 both 0.01 UI off
    shift = 0.01 * ring_runs.UI_S
    figures = figures_of(clock_file(folder, "late_ck90", shifts={"ck90": shift}))
    near(figures["quadrature_error_ui"], 0.01, 1e-5, "quadrature error")
    near(figures["ck90_ui"], 0.51, 1e-5, "ck90")
    near(figures["ck180_ui"], 1.0, 1e-5, "ck180")
    near(figures["freq_hz"], FREQ_HZ, FREQ_HZ * 1e-7, "frequency")


def test_worst_quadrature_both_orders(folder):
    small, large = 0.004 * ring_runs.UI_S, 0.012 * ring_runs.UI_S
    first = figures_of(clock_file(folder, "q_a", shifts={"ck90": large, "ck270": -small}))
    second = figures_of(clock_file(folder, "q_b", shifts={"ck90": -small, "ck270": large}))
    near(first["quadrature_error_ui"], 0.012, 1e-5, "worst quadrature, ck90 worse")
    near(second["quadrature_error_ui"], 0.012, 1e-5, "worst quadrature, ck270 worse")
    near(first["ck270_ui"], 1.5 - 0.004, 1e-5, "ck270 early")
    near(second["ck270_ui"], 1.5 + 0.012, 1e-5, "ck270 late")


def test_known_duty(folder):
    figures = figures_of(clock_file(folder, "duty_52", duties={"ck180": 0.52}))
    near(figures["duty_pct"], 52.0, 1e-3, "duty of ck180")


def test_worst_duty_both_orders(folder):
    first = figures_of(clock_file(folder, "d_a", duties={"ck90": 0.51, "ck270": 0.485}))
    second = figures_of(clock_file(folder, "d_b", duties={"ck90": 0.485, "ck270": 0.51}))
    near(first["duty_pct"], 48.5, 1e-3, "worst duty, ck270 worse")
    near(second["duty_pct"], 48.5, 1e-3, "worst duty, ck90 worse")
    third = figures_of(clock_file(folder, "d_c", duties={"ck0": 0.515, "ck180": 0.49}))
    near(third["duty_pct"], 51.5, 1e-3, "worst duty above 50%")


def test_short_run(folder):
    # one whole period after the settling time
    path = clock_file(folder, "short", stop=ring_runs.FROM_S + 1.5 * PERIOD_S)
    raises(ring_runs.ShortRun, lambda: figures_of(path), "a run with one period")
    raises(ring_runs.ShortRun,
           lambda: ring_runs.frequency(ring_runs.read_wave(path), VDD, ring_runs.FROM_S),
           "a frequency with one period")
    if not issubclass(ring_runs.ShortRun, ring_runs.RingRunError):
        raise AssertionError("a short run is not a ring run error")


def test_missing_and_garbled(folder):
    raises(ring_runs.RingRunError, lambda: ring_runs.read_wave(folder / "absent"), "a missing file")

    good = clock_file(folder, "good").read_text().split("\n")
    cases = {
        "empty": "",
        "no_names": "\n".join(good[1:]),
        "text": "\n".join(good[:50] + [good[50].replace("e", "x", 1)] + good[51:]),
        "fields": "\n".join(good[:50] + [good[50] + " 1.0"] + good[51:]),
        "cut": "\n".join(good[:50] + [" ".join(good[50].split()[:3])]),
    }
    for name, text in cases.items():
        path = folder / name
        path.write_text(text)
        raises(ring_runs.RingRunError, lambda: ring_runs.read_wave(path), f"a {name} file")

    # a flat clock gives no edges
    flat = folder / "flat"
    flat.write_text("time v(ck0) v(ck90) v(ck180) v(ck270)\n"
                    + "".join(f"{step * 1e-11:.6e} 0 0 0 0\n" for step in range(1200)))
    raises(ring_runs.RingRunError, lambda: figures_of(flat), "flat clocks")


def test_code_levels():
    levels = ring_runs.code_levels({"band": 5, "fine": 128, "integ": 63, "up": 1, "dn": 0}, VDD)
    expected = {"band0": VDD, "band1": 0.0, "band2": VDD, "band3": 0.0, "band4": 0.0,
                "fine7": VDD, "fine0": 0.0, "integ0": VDD, "integ5": VDD, "up": VDD, "dn": 0.0}
    for node, value in expected.items():
        near(levels[node], value, 0.0, node)
    if len(levels) != 5 + 8 + 6 + 2:
        raise AssertionError(f"{len(levels)} code sources, expected 21")
    for bad in ({"band": 32}, {"fine": -1}, {"integ": 64}, {"up": 2}):
        point = {"band": 0, "fine": 0, "integ": 0, "up": 0, "dn": 0, **bad}
        raises(ring_runs.RingRunError, lambda: ring_runs.code_levels(point, VDD), f"code {bad}")


def test_shares():
    parts = ring_runs.shares(list(range(7)), 2)
    if parts != [[0, 1, 2, 3], [4, 5, 6]]:
        raise AssertionError(f"seven points in two shares gave {parts}")
    if ring_runs.shares([3], 4) != [[3]]:
        raise AssertionError("one point was split")


def test_bias_level(folder):
    original = ring_runs.run_ngspice
    try:
        ring_runs.run_ngspice = lambda *args: ["Circuit: x", "level = 7.360882786845e-01", "done"]
        near(ring_runs.solve_bias(folder, "h", "n", VDD, 27), 0.7360882786845, 1e-15, "bias level")
        for lines in (["nothing"], ["level = 0.7", "level = 0.7"], ["level = 2.5"], ["level = -0.1"]):
            ring_runs.run_ngspice = lambda *args, lines=lines: lines
            raises(ring_runs.RingRunError, lambda: ring_runs.solve_bias(folder, "h", "n", VDD, 27),
                   f"bias output {lines}")
    finally:
        ring_runs.run_ngspice = original


def test_clock_choice(folder):
    # clock points take the loaded deck (no bias level), the rest the light one
    seen = []
    original = (ring_runs.measured, ring_runs.bias_level)
    try:
        ring_runs.bias_level = lambda *args: 0.7
        ring_runs.measured = lambda where, header, netlist, vdd, points, temp, nbias: (
            seen.append((where.name, [point["fine"] for point in points], nbias))
            or [{"freq_hz": 1.0, "loaded": nbias is None} for _ in points])
        points = [{"band": 0, "fine": fine, "integ": 0, "up": 0, "dn": 0} for fine in range(5)]
        results = ring_runs.measure(folder, "h", "n", VDD, points, clocks=[1, 3], jobs=2)
        if [result["loaded"] for result in results] != [False, True, False, True, False]:
            raise AssertionError(f"clock points went astray: {seen}")
        results = ring_runs.measure(folder, "h", "n", VDD, points)
        if not all(result["loaded"] for result in results):
            raise AssertionError("the default did not give every point its clocks")
        raises(ring_runs.RingRunError,
               lambda: ring_runs.measure(folder, "h", "n", VDD, points, clocks=[5]), "clock index 5")
        raises(ring_runs.RingRunError,
               lambda: ring_runs.measure(folder, "h", "n", VDD, points, jobs=0), "no jobs")
        raises(ring_runs.RingRunError, lambda: ring_runs.measure(folder, "h", "n", VDD, []), "no points")
    finally:
        ring_runs.measured, ring_runs.bias_level = original


def test_light_deck():
    point = {"band": 3, "fine": 7, "integ": 1, "up": 0, "dn": 1}
    loaded = ring_runs.deck_text("h", "n", VDD, [point], 27, 11e-9)
    light = ring_runs.deck_text("h", "n", VDD, [point], 27, 11e-9, nbias=0.736)
    for text, present, absent in ((loaded, ("Xbias", "Xmon", "Xd0"), ("Vnbias",)),
                                  (light, ("Vnbias nbias_ring 0 0.736", "Cin_ck0"), ("Xbias", "Xmon", "Xd0"))):
        for name in present:
            if name not in text:
                raise AssertionError(f"{name} is missing from a deck")
        for name in absent:
            if name in text:
                raise AssertionError(f"{name} is in the wrong deck")
    if "tran 5e-12 1.1e-08 0 5e-12" not in light:
        raise AssertionError("the light deck lost its 5 ps step cap")
    for text, rises in ((loaded, ring_runs.CLOCK_PERIODS + 1), (light, ring_runs.MIN_PERIODS + 1)):
        for node in ring_runs.HELD_NODES:
            if f"Bhold_{node} xring.{node} held_{node}" not in text:
                raise AssertionError(f"{node} is not held")
        if f"RISE={rises} TD=4e-09" not in text or "autostop" not in text:
            raise AssertionError(f"the run does not end after {rises - 1} periods")


def test_log_check():
    ring_runs.check_log(["Note: Autostop after 7.0e-09 s", "ring_end = 7.0e-09",
                         "Error: measure  ring_end  when(WHEN) : out of interval",
                         " .meas tran ring_end when v(ck0)=0.9 rise=3 td=4e-09 failed!"], "log")
    for line in ("Error: no such vector v(ck0)", "doAnalyses: TRAN:  Timestep too small",
                 "tran simulation(s) aborted", "Warning: singular matrix:  check node x"):
        raises(ring_runs.RingRunError, lambda: ring_runs.check_log(["ok", line], "log"), line)


def test_held_nodes(folder):
    ring = folder / "ring.spice"
    ring.write_text(".subckt ring a b nbias\nX1 ctlp ctln fb vss nfet\nX2 ffb ctlp vdd vdd pfet\n.ends ring\n")
    ring_runs.check_held_nodes(ring)
    ring.write_text(".subckt ring a b nbias\nX1 ctlp ctln fb vss nfet\n.ends ring\n.subckt other ffb\n.ends\n")
    raises(ring_runs.RingRunError, lambda: ring_runs.check_held_nodes(ring), "a ring without ffb")
    ring.write_text(".subckt clock_buffer ctlp ctln fb ffb\n.ends\n")
    raises(ring_runs.RingRunError, lambda: ring_runs.check_held_nodes(ring), "a netlist without the ring")


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------
def main():
    cases = [value for name, value in sorted(globals().items()) if name.startswith("test_")]
    failed = []
    with tempfile.TemporaryDirectory() as scratch:
        for case in cases:
            folder = pathlib.Path(scratch) / case.__name__
            folder.mkdir()
            try:
                if case.__code__.co_argcount:
                    case(folder)
                else:
                    case()
                print(f"pass  {case.__name__}")
            except Exception:
                failed.append(case.__name__)
                print(f"FAIL  {case.__name__}")
                traceback.print_exc()
    print(f"{len(cases) - len(failed)} of {len(cases)} passed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
