#!/usr/bin/env python3
# ============================================================================
# ring.py  ring tuning, coverage and drift over temperature
# ============================================================================

import concurrent.futures
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ring_runs  # noqa: E402
from bench_env import BenchError, environment, print_cost  # noqa: E402

# ----------------------------------------------------------------------------
# Codes and plan
# ----------------------------------------------------------------------------
TARGET_HZ = 750e6
TEMPS = (-40, 27, 105)
BAND_BITS = 5
BAND_TOP = 31
FINE_TOP = 255
FINE_MID = 128
INTEG_TOP = 63
INTEG_MID = 32
LOGIC = pathlib.Path(__file__).resolve().parent.parent / "rtl" / "datcor_logic.sv"

# The band DAC's units at bands 8, 16 and 24 make up for the fine and integ
# diode units that band3 and band4 switch, and that share of the feedback
# grows with fine. The units were sized at this fine code, the logic's hold
# code, so the bench stops if the logic's hold code moves away from it.
SIZED_HOLD = 100

# Band steps are read at the first step of each segment, across each
# boundary and at the last step. Fine is read at both ends of the band range
# and on both sides of each boundary, where its diode is switched.
STEP_BANDS = (0, 1, 7, 8, 9, 15, 16, 17, 23, 24, 25, 30, 31)
LSB_BANDS = (0, 7, 8, 15, 16, 23, 24, BAND_TOP)
PARALLEL = 2

# Logic's frequency detector: word_clk (the ring over 8) counted over
# windows of the 93.75 MHz reference, so the target count is the window
# length. A frequency between two counts reads the nearer one, the likelier
# of the two that the logic can count.
REFERENCE_HZ = 93.75e6
WORD_DIVIDE = 8
BAND_WINDOW = 128
FINE_WINDOW = 256
TRIM_WINDOW = 1024
TRIM_SPAN = 1
TRIM_LIMIT = 127
FINE_STEP = 83
TRIM_ROUNDS = 12


def point(band, fine, integ=INTEG_MID, up=0, dn=0):
    return {"band": band, "fine": fine, "integ": integ, "up": up, "dn": dn}


def key(code):
    return (code["band"], code["fine"], code["integ"], code["up"], code["dn"])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
class Runs:
    def __init__(self):
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        self.folder = pathlib.Path(environment("SIGNOFF_DIR")).resolve()
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.temp = float(environment("SIGNOFF_TEMP"))
        self.figures = {}
        self.clocks = {}
        self.batches = 0
        self.points = 0

    def batch(self, wanted, clocks=False):
        # wanted maps a temperature to a list of codes. Codes measured
        # before are skipped. Each temperature's codes are shared out among
        # the parallel sessions, and clocks asks for clock figures.
        store = self.clocks if clocks else self.figures
        tasks = []
        self.batches += 1
        for temp, codes in wanted.items():
            fresh = []
            for code in codes:
                if (temp, key(code)) not in store and code not in fresh:
                    fresh.append(code)
            parts = PARALLEL if len(fresh) >= 2 * PARALLEL else 1
            for part, group in enumerate(ring_runs.shares(list(range(len(fresh))), parts)):
                if group:
                    folder = self.folder / f"batch_{self.batches:02d}_{temp:g}_{part}"
                    tasks.append((temp, [fresh[index] for index in group], folder))

        def run(task):
            temp, codes, folder = task
            return temp, codes, ring_runs.measure(folder, self.header, self.netlist, self.vdd,
                                                  codes, temp=temp, clocks=clocks)

        with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
            finished = list(pool.map(run, tasks))
        for temp, codes, results in finished:
            self.points += len(codes)
            for code, result in zip(codes, results):
                store[(temp, key(code))] = result

    def freq(self, temp, code):
        return self.figures[(temp, key(code))]["freq_hz"]

    def get_clocks(self, temp, code):
        self.batch({temp: [code]}, clocks=True)
        return self.clocks[(temp, key(code))]

    def toggled(self, temp, code, period):
        self.batches += 1
        folder = self.folder / f"batch_{self.batches:02d}_{temp:g}_toggled"
        self.points += 1
        return ring_runs.toggled(folder, self.header, self.netlist, self.vdd, code, temp, period)

    def sessions(self):
        return sum(1 for _ in self.folder.rglob("*.log"))


def pct(ratio):
    return 100.0 * (ratio - 1.0)


def toggle_share(centre, toggled):
    # mean step with dn toggled, against the lock frequency, in percent
    if not (centre > 0 and math.isfinite(centre)):
        raise BenchError(f"lock frequency {centre} is not a frequency")
    if "freq_hz" not in toggled or "periods" not in toggled:
        raise BenchError("the toggled run gave no frequency over whole periods")
    if toggled["periods"] < ring_runs.TOGGLE_PERIODS or toggled["periods"] % 2:
        raise BenchError(f"the toggled run was read over {toggled['periods']} periods, "
                         f"not an even count of at least {ring_runs.TOGGLE_PERIODS}")
    return pct(toggled["freq_hz"] / centre)


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def hold_code(path=LOGIC):
    # FINE_HOLD of the logic, which the sequencer loads for the band search
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchError(f"{path} is missing")
    found = re.findall(r"^\s*localparam\s+logic\s*\[7:0\]\s*FINE_HOLD\s*=\s*([^;]*);",
                       path.read_text(errors="replace"), re.M)
    if len(found) != 1:
        raise BenchError(f"{path} sets FINE_HOLD {len(found)} times")
    value = re.fullmatch(r"\s*8'd(\d+)\s*", found[0])
    if value is None or int(value.group(1)) > FINE_TOP:
        raise BenchError(f"FINE_HOLD in {path} is not an 8-bit decimal code: {found[0].strip()}")
    return int(value.group(1))


def check_hold(code, sized=SIZED_HOLD):
    if code != sized:
        raise BenchError(f"the logic's hold code is {code}, but the band DAC's boundary units were "
                         f"sized at fine {sized}")
    return code


def band_steps(freqs, bands=STEP_BANDS):
    # freqs maps a band to its frequency at the hold code. Steps between
    # adjacent bands, in percent, each of which must be positive.
    steps = []
    for low, high in zip(bands, bands[1:]):
        if high != low + 1:
            continue
        if low not in freqs or high not in freqs:
            raise BenchError(f"band {low if low not in freqs else high} was not run")
        step = pct(freqs[high] / freqs[low])
        if not step > 0:
            raise BenchError(f"band {high} is not above band {low} ({step:.3f}%)")
        steps.append((low, high, step))
    if not steps:
        raise BenchError("no adjacent bands to step")
    return steps


def fine_steps(bottom, middle, top):
    # mean step over each half of the fine range, in percent
    halves = (pct((middle / bottom) ** (1.0 / FINE_MID)),
              pct((top / middle) ** (1.0 / (FINE_TOP - FINE_MID))))
    if not all(step > 0 for step in halves):
        raise BenchError(f"fine steps {halves[0]:.4f}% and {halves[1]:.4f}% are not both positive")
    return halves


def worst(entries, largest=True):
    # entry with the largest (or smallest) last field
    if not entries:
        raise BenchError("nothing to pick a worst from")
    pick = max if largest else min
    return pick(entries, key=lambda entry: entry[-1])


def window_count(freq, window):
    # ring words counted in a reference window, to the nearer count
    if not (freq > 0 and math.isfinite(freq)):
        raise BenchError(f"ring frequency {freq} cannot be counted")
    return int(math.floor(window * freq / (WORD_DIVIDE * REFERENCE_HZ) + 0.5))


def trim_delta(error, shift):
    # fine's move for a count error, as the sequencer's trim computes it:
    # error times the fine step (Q2.6), shifted and rounded, at least one code
    held = max(-TRIM_LIMIT, min(TRIM_LIMIT, error))
    product = held * FINE_STEP
    scaled = product >> (5 + shift)
    rounded = (scaled + 1) >> 1
    if rounded != 0:
        return rounded
    return -1 if product < 0 else 1


def trim_path(counts, start):
    # Fine codes that the trim visits from start, counts giving the
    # 1024-cycle count at a code, or None where the code has not been run.
    # Returns the codes and whether the last window was within TRIM_SPAN.
    fine, shift, moved, sign = start, 0, False, 0
    visited = [fine]
    for _ in range(TRIM_ROUNDS):
        count = counts(fine)
        if count is None:
            return visited, False
        error = TRIM_WINDOW - count
        if abs(error) <= TRIM_SPAN:
            return visited, True
        if moved and (error < 0) != (sign < 0) and shift != 3:
            shift += 1
        fine = max(0, min(FINE_TOP, fine + trim_delta(error, shift)))
        sign, moved = error, True
        visited.append(fine)
    raise BenchError(f"the fine trim did not settle from {start} in {TRIM_ROUNDS} windows")


# ----------------------------------------------------------------------------
# Sequencer's search
# ----------------------------------------------------------------------------
def band_search(runs, temps, hold):
    # Binary search from mid-scale at the hold code, keeping a bit while the
    # 128-cycle count is below target, as the logic's band state does.
    bands = {temp: 0 for temp in temps}
    for bit in reversed(range(BAND_BITS)):
        runs.batch({temp: [point(bands[temp] | (1 << bit), hold)] for temp in temps})
        for temp in temps:
            trial = bands[temp] | (1 << bit)
            if window_count(runs.freq(temp, point(trial, hold)), BAND_WINDOW) < BAND_WINDOW:
                bands[temp] = trial
    return bands


def fine_search(runs, bands, lsbs, hold):
    # The logic's binary search over 256-cycle windows ends at the highest
    # code that counts below 256, so with fine rising that code is found by
    # bracketing. The first pair brackets the code predicted from the hold
    # code by the fine step measured nearest that band, and a pair that
    # misses predicts the next from its own step. The trim over 1024-cycle
    # windows then runs from that code as the logic runs it.
    edge_hz = TARGET_HZ * (FINE_WINDOW - 0.5) / FINE_WINDOW
    guesses = {}
    for temp, band in bands.items():
        start = runs.freq(temp, point(band, hold))
        nearest = min(lsbs[temp], key=lambda entry: abs(entry[0] - band))[1]
        guesses[temp] = hold + math.log(edge_hz / start) / math.log(1.0 + nearest / 100.0)

    found = {}
    tried = {temp: set() for temp in bands}
    for _ in range(8):
        pending = {}
        for temp, guess in guesses.items():
            if temp not in found:
                pending[temp] = min(max(math.floor(guess), 0), FINE_TOP - 1)
        if not pending:
            break
        runs.batch({temp: [point(bands[temp], code), point(bands[temp], code + 1)]
                    for temp, code in pending.items()})
        for temp, code in pending.items():
            low = runs.freq(temp, point(bands[temp], code))
            high = runs.freq(temp, point(bands[temp], code + 1))
            if high <= low:
                raise BenchError(f"fine {code + 1} is not above fine {code} at band {bands[temp]}, "
                                 f"{temp:g} C")
            low_count = window_count(low, FINE_WINDOW)
            high_count = window_count(high, FINE_WINDOW)
            if low_count < FINE_WINDOW <= high_count:
                found[temp] = code
                continue
            if high_count < FINE_WINDOW and code + 1 >= FINE_TOP:
                found[temp] = FINE_TOP
                continue
            if low_count >= FINE_WINDOW and code <= 0:
                found[temp] = 0
                continue
            tried[temp].add(code)
            guess = code + math.log(edge_hz / low) / math.log(high / low)

            # A pair already run would repeat itself, so step past it.
            if math.floor(guess) in tried[temp]:
                guess = code + (1 if high_count < FINE_WINDOW else -1)
            guesses[temp] = guess
    missing = [temp for temp in bands if temp not in found]
    if missing:
        raise BenchError(f"fine search did not bracket the target at {missing} C")

    # trim, one window a round at every temperature
    fines = {}
    for _ in range(TRIM_ROUNDS + 1):
        wanted = {}
        for temp, band in bands.items():
            if temp in fines:
                continue

            def counts(code):
                if (temp, key(point(band, code))) not in runs.figures:
                    return None
                return window_count(runs.freq(temp, point(band, code)), TRIM_WINDOW)

            visited, settled = trim_path(counts, found[temp])
            if settled:
                fines[temp] = visited[-1]
            else:
                wanted[temp] = [point(band, visited[-1])]
        if not wanted:
            return fines
        runs.batch(wanted)
    raise BenchError("the fine trim did not settle")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    hold = check_hold(hold_code())
    runs = Runs()
    corner_temp = runs.temp
    temps = sorted(set(TEMPS) | {corner_temp})
    out = {}

    # Coverage, band steps and fine steps at every temperature
    plan = [point(band, hold) for band in STEP_BANDS]
    for band in LSB_BANDS:
        plan += [point(band, 0), point(band, FINE_MID), point(band, FINE_TOP)]
    runs.batch({temp: plan for temp in temps})

    steps, lsbs, spans = [], [], []
    band_lsbs = {temp: [] for temp in temps}
    for temp in temps:
        freqs = {band: runs.freq(temp, point(band, hold)) for band in STEP_BANDS}
        steps += [(temp, low, high, step) for low, high, step in band_steps(freqs)]
        for band in LSB_BANDS:
            bottom, middle, top = (runs.freq(temp, point(band, code)) for code in (0, FINE_MID, FINE_TOP))
            lower, upper = fine_steps(bottom, middle, top)
            lsbs += [(temp, band, lower), (temp, band, upper)]
            band_lsbs[temp].append((band, pct((top / bottom) ** (1.0 / FINE_TOP))))
            spans.append((temp, band, pct(top / bottom)))
        out[(temp, "low")] = runs.freq(temp, point(0, 0)) / 1e6
        out[(temp, "high")] = runs.freq(temp, point(BAND_TOP, FINE_TOP)) / 1e6
    step_max = worst(steps)
    lsb_max, lsb_min = worst(lsbs), worst(lsbs, largest=False)
    span_min = worst(spans, largest=False)

    # The span is unbroken while every band step is inside fine's span.
    if step_max[-1] >= span_min[-1]:
        raise BenchError(f"band step {step_max[-1]:.2f}% exceeds fine span {span_min[-1]:.2f}%, "
                         f"the span is broken")

    # Lock at each temperature as the sequencer finds it
    bands = band_search(runs, temps, hold)
    fines = fine_search(runs, bands, band_lsbs, hold)

    # Drift: from each lock, the reach of fine and integ at the other
    # temperatures
    wanted = {}
    for locked in temps:
        for other in temps:
            if other != locked:
                wanted.setdefault(other, []).extend([point(bands[locked], 0, 0),
                                                     point(bands[locked], FINE_TOP, INTEG_TOP)])
    runs.batch(wanted)
    headroom = None
    for locked in temps:
        for other in temps:
            if other == locked:
                continue
            bottom = runs.freq(other, point(bands[locked], 0, 0))
            top = runs.freq(other, point(bands[locked], FINE_TOP, INTEG_TOP))
            worse = min(100.0 * (top - TARGET_HZ) / TARGET_HZ, 100.0 * (TARGET_HZ - bottom) / TARGET_HZ)
            headroom = worse if headroom is None else min(headroom, worse)

    # Integ, proportional step, clocks and highest frequency at the corner
    band, fine = bands[corner_temp], fines[corner_temp]
    lock = point(band, fine)
    extra = [point(band, fine, 0), point(band, fine, INTEG_TOP),
             point(band, fine, up=1), point(band, fine, dn=1),
             point(BAND_TOP, FINE_TOP, INTEG_TOP, up=1)]
    wanted = {corner_temp: extra}
    wanted.setdefault(-40.0, []).append(point(BAND_TOP, FINE_TOP, INTEG_TOP, up=1))
    runs.batch(wanted)
    centre = runs.freq(corner_temp, lock)
    integ_low = runs.freq(corner_temp, point(band, fine, 0))
    integ_high = runs.freq(corner_temp, point(band, fine, INTEG_TOP))
    highest = max(runs.freq(temp, point(BAND_TOP, FINE_TOP, INTEG_TOP, up=1)) for temp in (corner_temp, -40.0))

    # Clock figures at the lock, the one point with the real sampler and
    # monitor loads
    clocks = runs.get_clocks(corner_temp, lock)

    # dn asserted in every other ring cycle, the fastest the detector votes
    toggled = runs.toggled(corner_temp, lock, 2.0 / centre)
    toggle_step = toggle_share(centre, toggled)

    # Figures
    name = {-40: "m40", 27: "27", 105: "105"}
    print(f"cover_low_mhz = {out[(corner_temp, 'low')]:.3f}")
    print(f"cover_high_mhz = {out[(corner_temp, 'high')]:.3f}")
    for temp in TEMPS:
        print(f"cover_low_{name[temp]}_mhz = {out[(float(temp), 'low')]:.3f}")
        print(f"cover_high_{name[temp]}_mhz = {out[(float(temp), 'high')]:.3f}")
    print(f"cover_low_worst_mhz = {max(out[(float(t), 'low')] for t in TEMPS):.3f}")
    print(f"cover_high_worst_mhz = {min(out[(float(t), 'high')] for t in TEMPS):.3f}")
    print(f"band_step_max_pct = {step_max[-1]:.4f}")
    print(f"band_step_max_band = {step_max[2]}")
    print(f"band_step_max_temp = {step_max[0]:g}")
    for low, high in zip(STEP_BANDS, STEP_BANDS[1:]):
        if high == low + 1:
            largest = max(step for _, below, _, step in steps if below == low)
            print(f"band_step_{low}_{high}_pct = {largest:.4f}")
    print(f"fine_span_min_pct = {span_min[-1]:.3f}")
    print(f"fine_lsb_min_pct = {lsb_min[-1]:.5f}")
    print(f"fine_lsb_min_band = {lsb_min[1]}")
    print(f"fine_lsb_min_temp = {lsb_min[0]:g}")
    print(f"fine_lsb_max_pct = {lsb_max[-1]:.5f}")
    print(f"fine_lsb_max_band = {lsb_max[1]}")
    print(f"fine_lsb_max_temp = {lsb_max[0]:g}")
    for read_band in LSB_BANDS:
        at_band = [step for _, read, step in lsbs if read == read_band]
        print(f"fine_lsb_{read_band}_min_pct = {min(at_band):.5f}")
        print(f"fine_lsb_{read_band}_max_pct = {max(at_band):.5f}")
    print(f"integ_span_down_pct = {100.0 * (centre - integ_low) / centre:.4f}")
    print(f"integ_span_up_pct = {100.0 * (integ_high - centre) / centre:.4f}")
    print(f"integ_lsb_pct = {pct((integ_high / integ_low) ** (1.0 / INTEG_TOP)):.5f}")
    print(f"up_step_pct = {pct(runs.freq(corner_temp, point(band, fine, up=1)) / centre):.4f}")
    print(f"dn_step_pct = {pct(runs.freq(corner_temp, point(band, fine, dn=1)) / centre):.4f}")
    print(f"dn_toggled_step_pct = {toggle_step:.4f}")
    print(f"dn_toggled_periods = {toggled['periods']}")
    print(f"drift_headroom_pct = {headroom:.4f}")
    print(f"max_freq_mhz = {highest / 1e6:.3f}")
    print(f"lock_band = {band}")
    print(f"lock_fine = {fine}")
    print(f"lock_freq_mhz = {centre / 1e6:.4f}")
    print(f"fine_hold = {hold}")
    print(f"quadrature_error_ui = {clocks['quadrature_error_ui']:.5f}")
    print(f"duty_pct = {clocks['duty_pct']:.4f}")
    print(f"ck90_ui = {clocks['ck90_ui']:.5f}")
    print(f"ck180_ui = {clocks['ck180_ui']:.5f}")
    print(f"ck270_ui = {clocks['ck270_ui']:.5f}")
    print(f"ngspice_runs = {runs.sessions()}")
    print(f"ring_points = {runs.points}")
    print_cost()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ring_runs.RingRunError, KeyError, ValueError) as error:
        print(f"ring: {error}", file=sys.stderr)
        sys.exit(1)
