#!/usr/bin/env python3
# ============================================================================
# lane.py  transistor lane bench at one corner
# ============================================================================
# Signoff runs this once for each corner, in $SIGNOFF_DIR, with every block
# of the lane in $SIGNOFF_NETLIST. It prints "name = value" lines and exits
# non-zero when a simulation or a measurement fails.

import json
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "lane"
BIN = pathlib.Path(os.environ.get("DATCOR_BIN", ROOT / "build" / "model"))

# ----------------------------------------------------------------------------
# Link and run plan
# ----------------------------------------------------------------------------
RATE_HZ = 1.5e9
UI = 1.0 / RATE_HZ
TARGET_HZ = RATE_HZ / 2
DRIVER_VPPD = 0.8
DRIVER_VCM = 0.6
EDGE_S = 100e-12
PRBS_ORDER = 7
PRBS_SEED = 1
FIRST_BIT_S = 2e-9

FINE_SEARCH = 10
FINE_REFINE = 2
INTEG_MID = 32
MONITOR_MID = 32

START_BIT = 2
SETTLE_BITS = 64
COMPARED_BITS = 127
LANE_BITS = SETTLE_BITS + COMPARED_BITS + 28
CHECK_BITS = 54

TABLE_STOP_S = 18e-9
TABLE_FROM_S = 8e-9
TABLE_PERIODS = 6
CHECK_SETTLE_S = 10e-9
EYE_SKIP_BITS = 10

# Ring nodes whose voltages at the capture instant start the lane's ring
# (benches/lane/lane.spice writes them to lane_state).
RING_STATE_NODES = [f"xlane.ph{index}" for index in range(8)]


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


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
        if lowered.startswith("error") or "timestep too small" in lowered \
                or "simulation(s) aborted" in lowered:
            raise BenchError(f"ngspice on {deck.name}: {line.strip()}; see {log}")


def measure(tool, **options):
    program = BIN / tool
    if not program.exists():
        raise BenchError(f"{program} is not built")
    argv = [str(program)]
    for key, value in options.items():
        argv += ["--" + key.replace("_", "-"), str(value)]
    result = subprocess.run(argv, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{tool} failed: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        if "=" not in line:
            raise BenchError(f"{tool} printed an unparsed line: {line!r}")
        name, value = (part.strip() for part in line.split("=", 1))
        figures[name] = float(value)
    return figures


def bits_of(value, width):
    return [(value >> index) & 1 for index in range(width)]


# ----------------------------------------------------------------------------
# Deck set-up
# ----------------------------------------------------------------------------
class Corner:
    def __init__(self):
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        self.folder = pathlib.Path(environment("SIGNOFF_DIR")).resolve()
        self.vdd = float(environment("SIGNOFF_VDD"))
        pulse = os.environ.get("SIGNOFF_PLATE_PULSE_MVPPD", "")
        self.plate_pulse_mvppd = float(pulse) if pulse else None

    def folder_for(self, name):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        return folder

    def includes(self):
        return [f".include {self.header}",
                f".include {self.netlist}",
                f".include {ROOT / 'spice' / 'lane.spice'}",
                f".include {ROOT / 'spice' / 'channel.spice'}"]

    def code_sources(self, band, fine, integ):
        lines = []
        for prefix, value, width in (("band", band, 5), ("fine", fine, 8),
                                     ("integ", integ, 6), ("mon", MONITOR_MID, 6)):
            for index, bit in enumerate(bits_of(value, width)):
                lines.append(f"V{prefix}{index} {prefix}{index} 0 {bit * self.vdd:.4f}")
        return lines


def ring_start_lines(prefix):
    # A ring at its symmetric operating point never starts, so the first
    # stage is pulled apart.
    return [f".ic v({prefix}ph0)=0 v({prefix}ph4)={{vdd}}"]


# ----------------------------------------------------------------------------
# Ring tables
# ----------------------------------------------------------------------------
def ring_table(corner, name, kind, codes, band_fixed, fine_fixed):
    first, step, count = codes[0], (codes[1] - codes[0] if len(codes) > 1 else 1), len(codes)
    if list(codes) != list(range(first, first + step * count, step)):
        raise BenchError(f"ring codes {codes} are not evenly spaced")
    folder = corner.folder_for(name)
    setup = corner.includes() + [
        f".csparam sweep_kind = {kind}",
        f".csparam sweep_first = {first}",
        f".csparam sweep_step = {step}",
        f".csparam sweep_count = {count}",
        f".csparam band_fixed = {band_fixed}",
        f".csparam fine_fixed = {fine_fixed}",
        f".csparam code_high = {corner.vdd}",
        f".csparam table_stop = {TABLE_STOP_S}",
    ] + ring_start_lines("")
    (folder / "setup.spice").write_text("\n".join(setup) + "\n")
    deck = folder / "ring_table.spice"
    deck.write_text((DECKS / "ring_table.spice").read_text())
    ngspice(deck, folder)
    points = []
    for code in codes:
        figures = measure("ring_freq", wave=folder / f"table_{code}", name="v(ph0)",
                          vth=corner.vdd / 2, min_periods=TABLE_PERIODS, **{"from": TABLE_FROM_S})
        band, fine = (code, fine_fixed) if kind == 0 else (band_fixed, code)
        points.append({"band": band, "fine": fine, "freq_hz": figures["frequency_mhz"] * 1e6})
    return points


def crossing_code(points):
    # Fine code where the coarse table crosses the target, by linear
    # interpolation; an end code when the target lies outside the table.
    ordered = sorted(points, key=lambda point: point["fine"])
    for below, above in zip(ordered, ordered[1:]):
        if below["freq_hz"] <= TARGET_HZ <= above["freq_hz"]:
            share = (TARGET_HZ - below["freq_hz"]) / (above["freq_hz"] - below["freq_hz"])
            return round(below["fine"] + share * (above["fine"] - below["fine"]))
    nearest = min(ordered, key=lambda point: abs(point["freq_hz"] - TARGET_HZ))
    return nearest["fine"]


# ----------------------------------------------------------------------------
# Lane runs
# ----------------------------------------------------------------------------
def lane_run(corner, name, band, fine, pd_en, bits, vppd, initial):
    folder = corner.folder_for(name)
    sent = folder / "sent_bits"
    pwl = folder / "source.spice"
    source = measure("prbs_pwl", order=PRBS_ORDER, seed=PRBS_SEED, bits=bits, ui=UI,
                     edge=EDGE_S, vppd=vppd, vcm=DRIVER_VCM, delay=FIRST_BIT_S,
                     out_bits=sent, out_pwl=pwl)
    stop = FIRST_BIT_S + (bits + 2) * UI
    setup = corner.includes() + [
        f".include {pwl}",
        f".csparam lane_stop = {stop}",
        f"Vpd_en pd_en 0 {pd_en * corner.vdd:.4f}",
    ] + corner.code_sources(band, fine, INTEG_MID) + initial
    (folder / "setup.spice").write_text("\n".join(setup) + "\n")
    deck = folder / "lane.spice"
    deck.write_text((DECKS / "lane.spice").read_text())
    ngspice(deck, folder)
    return folder, sent, source["first_bit_s"], stop


def main():
    corner = Corner()
    half = corner.vdd / 2

    # Band table along a binary search at the search's fine code, as the
    # logic's band state walks it, then the fine table at the band found:
    # every ninth code, and every code around the crossing of 750 MHz.
    points = []
    band = 0
    for bit in reversed(range(5)):
        trial = band | (1 << bit)
        point = ring_table(corner, f"ring_band_{trial}", 0, [trial], 0, FINE_SEARCH)[0]
        points.append(point)
        if point["freq_hz"] < TARGET_HZ:
            band = trial
    coarse = ring_table(corner, "ring_fine", 1, range(0, 64, 9), band, 0)
    points += coarse
    guess = crossing_code(coarse)
    low = min(max(guess - FINE_REFINE, 0), 63 - 2 * FINE_REFINE)
    points += ring_table(corner, "ring_refine", 1, range(low, low + 2 * FINE_REFINE + 1), band, 0)
    table = corner.folder / "ring_table.json"
    table.write_text(json.dumps({"points": points}, indent=1))
    chosen = measure("pick_code", table=table, target=TARGET_HZ)
    band, fine = int(chosen["band"]), int(chosen["fine"])
    table_hz = chosen["freq_hz"]

    # Check run: ring free at the chosen codes, data for the eye's timing
    vppd = DRIVER_VPPD
    check = None
    for attempt in range(2):
        check = lane_run(corner, f"check_{attempt}", band, fine, 0, CHECK_BITS, vppd,
                         ring_start_lines("xlane."))
        folder, sent, first_bit, stop = check
        wave = folder / "lane_wave"
        plate = measure("swing", wave=wave, pos="v(plate_p)", neg="v(plate_n)",
                        **{"from": first_bit + EYE_SKIP_BITS * UI, "to": stop - UI})
        if corner.plate_pulse_mvppd is None:
            break
        if attempt == 0:
            vppd = DRIVER_VPPD * corner.plate_pulse_mvppd / plate["swing_mvppd"]
    folder, sent, first_bit, stop = check
    wave = folder / "lane_wave"
    ring = measure("ring_freq", wave=wave, name="v(xlane.ck0)", vth=half,
                   **{"from": CHECK_SETTLE_S})
    ring_hz = ring["frequency_mhz"] * 1e6
    predicted = measure("eye", wave=wave, pos="v(xlane.sum_p)", neg="v(xlane.sum_n)",
                        ui=UI, bits=sent, first_bit=first_bit,
                        **{"from": first_bit + EYE_SKIP_BITS * UI, "to": stop - UI})
    edges = measure("clocks", wave=wave, names="v(xlane.ck0),v(xlane.ck90),v(xlane.ck180),v(xlane.ck270)",
                    vth=half, **{"from": CHECK_SETTLE_S, "to": stop - UI})

    # Capture instant: a ck0 edge of the check run lands on an eye centre of
    # the lane run, so the lane's ring starts from the check's state there.
    rise = edges["ck0_first_rise_s"]
    centre = predicted["eye_centre_s"]
    offset = (rise - centre) % UI
    capture = CHECK_SETTLE_S + (offset - CHECK_SETTLE_S) % UI
    state = corner.folder / "ring_state.spice"
    measure("state_at", wave=folder / "lane_state", time=capture,
            nodes=",".join(RING_STATE_NODES), prefix="", out=state)
    initial = state.read_text().splitlines()

    # Lane run
    folder, sent, first_bit, stop = lane_run(corner, "lane", band, fine, 1, LANE_BITS, vppd, initial)
    wave = folder / "lane_wave"
    latency = predicted["latency_ui"]
    start = first_bit + (SETTLE_BITS + latency - 0.5) * UI
    end = first_bit + (SETTLE_BITS + COMPARED_BITS + latency + 0.5) * UI
    if end > stop:
        raise BenchError("the compared window runs past the end of the lane run")
    eye = measure("eye", wave=wave, pos="v(xlane.sum_p)", neg="v(xlane.sum_n)", ui=UI,
                  bits=sent, first_bit=first_bit, **{"from": start, "to": end})
    streams = {}
    for stream in ("d0", "d1"):
        streams[stream] = folder / f"{stream}_bits"
        measure("sample_bits", wave=wave, clock="v(div4)", vth=half, delay=2 * UI,
                signals=",".join(f"v({stream}q{index})" for index in range(4)),
                out=streams[stream], **{"from": 0})
    result = measure("compare", d0=streams["d0"], d1=streams["d1"], sent=sent,
                     skip=SETTLE_BITS, count=COMPARED_BITS)
    energy = measure("energy", wave=wave, current="i(vvdd)", vdd=corner.vdd,
                     bits=COMPARED_BITS, **{"from": start + 0.5 * UI, "to": end - 0.5 * UI})
    clocks = measure("clocks", wave=wave, names="v(xlane.ck0),v(xlane.ck90),v(xlane.ck180),v(xlane.ck270)",
                     vth=half, **{"from": start, "to": end})
    phase = measure("phase_error", wave=wave, clocks="v(xlane.ck0),v(xlane.ck180)", vth=half,
                    centre=first_bit + (SETTLE_BITS + eye["latency_ui"]) * UI, ui=UI)
    start_phase = measure("phase_error", wave=wave, clocks="v(xlane.ck0),v(xlane.ck180)", vth=half,
                          centre=first_bit + (START_BIT + eye["latency_ui"]) * UI, ui=UI)
    plate = measure("swing", wave=wave, pos="v(plate_p)", neg="v(plate_n)",
                    **{"from": start, "to": end})

    report = [
        ("errors", result["errors"]),
        ("compared_bits", result["compared_bits"]),
        ("summer_eye_width_ui", eye["eye_width_ui"]),
        ("summer_eye_height_mv", eye["eye_height_mv"]),
        ("energy_pj_per_bit", energy["energy_pj_per_bit"]),
        ("supply_ma", energy["supply_ma"]),
        ("phase_error_ui", phase["phase_error_ui"]),
        ("start_phase_error_ui", start_phase["phase_error_ui"]),
        ("ring_error_pct", 100 * (ring_hz - table_hz) / table_hz),
        ("ring_table_mhz", table_hz / 1e6),
        ("ring_lane_mhz", ring_hz / 1e6),
        ("band", band),
        ("fine", fine),
        ("integ", INTEG_MID),
        ("quadrature_error_ui", clocks["quadrature_error_ui"]),
        ("duty_pct", clocks["duty_pct"]),
        ("quadrature_error_free_ui", edges["quadrature_error_ui"]),
        ("duty_free_pct", edges["duty_pct"]),
        ("plate_pulse_mvppd", plate["swing_mvppd"]),
        ("driver_vppd", vppd),
        ("latency_bits", result["latency_bits"]),
    ]
    for name, value in report:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, KeyError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
