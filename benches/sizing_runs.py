#!/usr/bin/env python3
# ============================================================================
# sizing_runs.py  runs the sizing decks at one corner
# ============================================================================
import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "sizing"
HEADER = ROOT / "benches" / "header.sh"
CORNERS = ("tt", "ss", "ff")

# Start-up settings of signoff's own ngspice runs. Without ngbehavior=hsa a
# multi-finger kit device draws another current and the figures move.
SPICE_INIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# ----------------------------------------------------------------------------
# Expected output
# ----------------------------------------------------------------------------
# Each deck maps to the lines it must print, as (pattern, count). In a
# pattern "#" stands for one number and every other word must match exactly,
# from the start of the line. A scalar printed after a loop carries the name
# of its plot (tran30.window_mean, const.window_min), which is skipped.
def printed(*names, count=1):
    return [(f"{name} = #", count) for name in names]


def once(*patterns):
    return [(text, 1) for text in patterns]


EXPECTED = {
    "bbpd_input_cap":       [(f"{pin} # #", 2) for pin in ("d0", "e0", "d1", "e1", "pd_en", "clk")],
    "bbpd_truth":           [("# # # # # # # # # #", 69)]
                            + once("errors # checked_cycles #", "up_dn_overlap_ps #",
                                   "latency_up_ps # latency_dn_ps #", "current_ua #"),
    "bias_startup":         [(f"{copy} # # #", 1) for copy in ("slow", "fast", "off", "amphigh", "amplow")]
                            + [(f"{output} # #", 1) for output in ("cml", "hys", "ring")]
                            + [(f"{copy} {output} # # #", 1) for copy in ("slow", "fast", "off", "amphigh", "amplow")
                               for output in ("cml", "hys", "ring")]
                            + once("op_worst_pct #", "sweep_worst_pct #", "tran_worst_pct #",
                                   "tran_worst_settle_us #"),
    "clock_buffer_input":   once("input_cap_rise_ff # input_cap_fall_ff #"),
    "demux_dff_timing":     [("300 # #", 1), ("# # #", 12)]
                            + once("hold_ps qb_max_v qb_end_v", "tcq_rise_ps # tcq_fall_ps # current_ua #"),
    "demux_function":       [(f"stream {stream}: errors # in 48 bits, word taken #", 1) for stream in ("d0", "e0", "e1")]
                            + once("div4_edge_to_tap_ps d0 # e0 # e1 #", "div4_to_q3_ps #",
                                   "current_ua divider # demux_d0 # demux_e0 # demux_e1 #"),
    "demux_input_cap":      [(f"{pin} # #", 2) for pin in ("d", "clk", "div2", "div4")],
    "demux_tspc_hold":      printed("qa_high_start", "qa_high_end", "qa_low_end", "qb_high_start", "qb_high_end",
                                    "qb_low_end", "qa_after", "qb_after", "qa_dip", "qa_dip2"),
    "divider_buffer_delay": [(f"{width} # # # #", 1) for width in ("1.26", "2.52", "3.78", "5.04")],
    "divider_input_cap":    once("clk_cap_ff #"),
    "divider_startup":      once("start_q0 # start_q1 # start_q2 #", "clk_to_div2_rise_ps # clk_to_div2_fall_ps #",
                                 "clk_to_div4_rise_ps # clk_to_div4_fall_ps #", "div4_fall_to_word_rise_ps #",
                                 "period_div2_ps # period_div4_ps # period_word_ps #", "current_ua #",
                                 "ramp: period_word_ps #"),
    "gmid":                 [("# # # # #", 114)]
                            + [(f"Index v-sweep {device}", 1) for device in
                               ("n_01v8_l015_gmi", "n_01v8_l050_gmi", "n_lvt_l015_gmid", "n_lvt_l035_gmid",
                                "p_01v8_l015_gmi", "p_lvt_l035_gmid")],
    "hysteresis_mismatch":  [("sample # window_mv # centre_mv #", 30)]
                            + printed("window_mean", "window_sigma", "window_min", "window_max",
                                      "centre_mean", "centre_sigma", "centre_max"),
    "hysteresis_window":    printed("window_mv", "centre_mv"),
    "linear_ac":            printed("gain_dc_db", "gain_peak_db", "bw_3db_hz"),
    "monitor_threshold":    [("code # threshold_mv # step_mv #", 64)]
                            + once("negative_span_mv # positive_span_mv #",
                                   "nonmonotonic_steps # smallest_step_mv # largest_step_mv #"),
    "plate_bias_tau":       printed("plate_cm_v", "cm_ratio", "plate_ua", "own_ff", "tau_ps"),
    "preamp_ac":            printed("supply_ma", "out_cm", "dc_gain_db", "stage1", "stage2", "stage3", "bw_hz",
                                    "cin_750m", "cin_2g", "rout_diff", "rout_single", "swing_hi", "swing_lo",
                                    "out_at_300m", "swing_ppd"),
    "preamp_load":          printed("supply_ma", "out_cm", "mid_db", "dc_db", "bw_hz", "corner_hz", "cin_1g"),
    "preamp_loop_offset":   [("sample # offset_mv # aux_mv #", 30)] + printed("offset_rms", "offset_max"),
    "preamp_offset":        printed("offset_mv", "gain1", "gain2", "gain3", "pair1_mv", "pair2_mv", "pair3_mv",
                                    "sigma_out_mv", "sigma_in_mv", "gate_area_um2"),
    "ring_bands":           [("band # freq_mhz # ring_ma #", 32)],
    "ring_clocks":          [(f"load0 {load} freq_mhz # ring_ma # buffer_ma #", 1) for load in ("40f", "70f")]
                            + [("quadrature_ui # # # #", 2), ("duty_pct # # # #", 2),
                               ("ck0_rise_ps # ck0_fall_ps # ck0_rise_at_ps # ck0_fall_at_ps #", 2)],
    "sampler_delay":        printed("vd_mv", "clk_to_q_rise_ps", "clk_to_q_fall_ps", "resolve_one_ps",
                                    "resolve_zero_ps", "clk_cap_ff", "supply_ua", count=2),
    "sampler_input_cap":    printed("precharge_ff", "evaluate_ff"),
    "sampler_offset":       printed("seed", "offset_mv", count=30) + printed("mean_mv", "sigma_mv"),
}


class SizingError(Exception):
    """A deck or its expectations that cannot be read."""


# ----------------------------------------------------------------------------
# Log reading
# ----------------------------------------------------------------------------
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

ERROR_LINE = re.compile(
    r"^\s*(?:Error\b|ERROR\b|Fatal\b|FATAL\b|error:)"
    r"|failed!"
    r"|Timestep too small"
    r"|simulation\(s\) aborted"
    r"|no such (?:vector|variable|command)"
    r"|is not available or has zero length"
    r"|could not find a valid modelname"
    r"|Could not find include file"
    r"|Unable to (?:open|find)"
    r"|Undefined parameter"
    r"|unknown subckt"
    r"|Too (?:few|many) parameters"
    r"|is not a valid .* line"
    r"|singular matrix"
    r"|iteration limit reached"
    r"|\b(?:nan|inf)\b", re.I)


def pattern(text):
    words = text.split()
    if not words:
        raise SizingError("an empty output pattern")
    parts = [NUMBER if word == "#" else re.escape(word) for word in words]
    return re.compile(r"^\s*(?:[a-z]+\d*\.)?" + r"\s+".join(parts) + r"(?=\s|$)")


def errors(text):
    return [line.strip()[:200] for line in text.splitlines()
            if ERROR_LINE.search(line)]


def missing(text, expected):
    lines = text.splitlines()
    found = []
    for text_pattern, count in expected:
        if count < 1:
            raise SizingError(f"pattern {text_pattern!r} asks for {count} lines")
        compiled = pattern(text_pattern)
        seen = sum(1 for line in lines if compiled.search(line))
        if seen < count:
            found.append(f"{text_pattern!r}: {seen} of {count} lines")
    return found


def judge(text, returncode, expected):
    problems = []
    if returncode != 0:
        problems.append(f"exit code {returncode}")
    if not text.strip():
        problems.append("empty log")
    problems += errors(text)
    problems += missing(text, expected)
    return problems


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def header(corner):
    done = subprocess.run(["bash", str(HEADER), corner], capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise SizingError(f"header.sh {corner}: {done.stderr.strip() or 'no output'}")
    return done.stdout


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read_deck(deck, folder):
    log = folder / "run.log"
    if not log.is_file():
        return "FAIL", ["no run.log"]
    problems = judge(log.read_text(errors="replace"), 0, EXPECTED[deck])
    return ("pass" if not problems else "FAIL"), problems


def run_deck(deck, corner, folder, model_header):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(model_header)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    link = folder / "spice"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(ROOT / "spice")
    for stale in ("run.log", "result.txt"):
        (folder / stale).unlink(missing_ok=True)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    cpu_before = child_cpu_s()
    start = time.monotonic()
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(DECKS / f"{deck}.spice")],
                              cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)
    wall_s = time.monotonic() - start
    cpu_s = child_cpu_s() - cpu_before

    text = (folder / "run.log").read_text(errors="replace")
    problems = judge(text, done.returncode, EXPECTED[deck])
    result = "pass" if not problems else "FAIL"
    (folder / "result.txt").write_text("\n".join([result] + problems) + "\n")
    return result, problems, cpu_s, wall_s


def check_table():
    on_disk = {path.stem for path in DECKS.glob("*.spice")}
    included = {"ring_bench"}
    unlisted = sorted(on_disk - set(EXPECTED) - included)
    absent = sorted(set(EXPECTED) - on_disk)
    if unlisted or absent:
        raise SizingError(f"decks without expectations: {unlisted}, expectations without decks: {absent}")
    for deck, expected in EXPECTED.items():
        for text_pattern, _ in expected:
            pattern(text_pattern)


def main():
    parser = argparse.ArgumentParser(description="Run the sizing decks at one corner.")
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--out", default=str(ROOT / "build" / "sizing"))
    parser.add_argument("--reread", action="store_true",
                        help="judge the logs of an earlier run again, without simulating")
    parser.add_argument("decks", nargs="*", help="decks to run (default: every deck)")
    options = parser.parse_args()

    try:
        check_table()
        decks = options.decks or sorted(EXPECTED)
        unknown = [deck for deck in decks if deck not in EXPECTED]
        if unknown:
            raise SizingError(f"unknown decks: {unknown}")
        model_header = header(options.corner)
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2

    corner_folder = pathlib.Path(options.out).resolve() / options.corner
    rows = []
    for deck in decks:
        print(f"[{time.strftime('%H:%M:%S')}] {deck} at {options.corner}", file=sys.stderr, flush=True)
        if options.reread:
            result, problems = read_deck(deck, corner_folder / deck)
            cpu_s = wall_s = 0.0
        else:
            result, problems, cpu_s, wall_s = run_deck(deck, options.corner, corner_folder / deck, model_header)
        rows.append((deck, result, cpu_s, wall_s))
        for problem in problems[:5]:
            print(f"  {problem}", file=sys.stderr)

    # Summary table
    lines = [f"{'deck':<22} {'result':<6} {'cpu_s':>8} {'wall_s':>8}"]
    lines += [f"{deck:<22} {result:<6} {cpu_s:8.1f} {wall_s:8.1f}" for deck, result, cpu_s, wall_s in rows]
    failed = sum(1 for row in rows if row[1] != "pass")
    cost = "logs reread" if options.reread else f"{sum(row[2] for row in rows) / 60:.1f} CPU minutes"
    lines.append(f"{options.corner}: {len(rows) - failed} passed, {failed} failed, {cost}")
    summary = "\n".join(lines) + "\n"
    if not options.decks and not options.reread:
        (corner_folder / "summary.txt").write_text(summary)
    print(summary, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
