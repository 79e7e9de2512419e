#!/usr/bin/env python3
# ============================================================================
# ring.py  ring tuning, coverage and drift over temperature
# ============================================================================

import concurrent.futures
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ring_runs  # noqa: E402
from bench_env import BenchError, environment  # noqa: E402

# ----------------------------------------------------------------------------
# Codes and plan
# ----------------------------------------------------------------------------
TARGET_HZ = 750e6
TEMPS = (-40, 27, 105)
BAND_BITS = 5
BAND_TOP = 31
FINE_TOP = 255
FINE_MID = 128
FINE_HOLD = 100
INTEG_TOP = 63
INTEG_MID = 32

# The band DAC steps by one unit below band 16 and by two above, so the
# largest relative steps are the first of each segment.
STEP_PAIRS = ((0, 1), (16, 17))
LSB_BANDS = (0, BAND_TOP)
PARALLEL = 2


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

    def sessions(self):
        return sum(1 for _ in self.folder.rglob("*.log"))


def pct(ratio):
    return 100.0 * (ratio - 1.0)


# ----------------------------------------------------------------------------
# Sequencer's search
# ----------------------------------------------------------------------------
def band_search(runs, temps):
    # Binary search from mid-scale at the hold code, keeping a bit while the
    # ring runs below the target, as the logic's band state does.
    bands = {temp: 0 for temp in temps}
    for bit in reversed(range(BAND_BITS)):
        runs.batch({temp: [point(bands[temp] | (1 << bit), FINE_HOLD)] for temp in temps})
        for temp in temps:
            trial = bands[temp] | (1 << bit)
            if runs.freq(temp, point(trial, FINE_HOLD)) < TARGET_HZ:
                bands[temp] = trial
    return bands


def fine_search(runs, bands, lsbs):
    # Fine code nearest the target at each temperature. The first pair of
    # codes brackets the code predicted from the hold code by the fine LSB
    # measured nearest that band. A pair that misses the target predicts the
    # next pair from its own step.
    guesses = {}
    for temp, band in bands.items():
        start = runs.freq(temp, point(band, FINE_HOLD))
        nearest = min(lsbs[temp], key=lambda entry: abs(entry[0] - band))[1]
        guesses[temp] = FINE_HOLD + math.log(TARGET_HZ / start) / math.log(1.0 + nearest / 100.0)

    fines = {}
    tried = {temp: set() for temp in bands}
    for _ in range(8):
        pending = {}
        for temp, guess in guesses.items():
            if temp not in fines:
                pending[temp] = min(max(math.floor(guess), 0), FINE_TOP - 1)
        if not pending:
            break
        runs.batch({temp: [point(bands[temp], code), point(bands[temp], code + 1)]
                    for temp, code in pending.items()})
        for temp, code in pending.items():
            low = runs.freq(temp, point(bands[temp], code))
            high = runs.freq(temp, point(bands[temp], code + 1))
            if low <= TARGET_HZ <= high:
                fines[temp] = code if TARGET_HZ - low <= high - TARGET_HZ else code + 1
                continue
            if (high < TARGET_HZ and code + 1 >= FINE_TOP) or (low > TARGET_HZ and code <= 0):
                raise BenchError(f"fine does not reach the target at band {bands[temp]}, {temp:g} C")
            if high <= low:
                raise BenchError(f"fine {code + 1} is not above fine {code} at band {bands[temp]}, "
                                 f"{temp:g} C")
            tried[temp].add(code)
            guess = code + math.log(TARGET_HZ / low) / math.log(high / low)
            step = math.floor(guess)

            # A pair already run would repeat itself, so step past it.
            if step in tried[temp]:
                guess = code + (1 if high < TARGET_HZ else -1)
            guesses[temp] = guess
    missing = [temp for temp in bands if temp not in fines]
    if missing:
        raise BenchError(f"fine search did not bracket the target at {missing} C")
    return fines


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    runs = Runs()
    corner_temp = runs.temp
    temps = sorted(set(TEMPS) | {corner_temp})
    out = {}

    # Coverage, band steps and fine span at every temperature
    plan = []
    for low, high in STEP_PAIRS:
        plan += [point(low, FINE_HOLD), point(high, FINE_HOLD)]
    for band in LSB_BANDS:
        plan += [point(band, 0), point(band, FINE_MID), point(band, FINE_TOP)]
    runs.batch({temp: plan for temp in temps})

    steps, lsbs, spans = [], [], []
    band_lsbs = {temp: [] for temp in temps}
    for temp in temps:
        low = runs.freq(temp, point(0, 0))
        high = runs.freq(temp, point(BAND_TOP, FINE_TOP))
        for low_band, high_band in STEP_PAIRS:
            steps.append(pct(runs.freq(temp, point(high_band, FINE_HOLD))
                             / runs.freq(temp, point(low_band, FINE_HOLD))))
        for band in LSB_BANDS:
            bottom, middle, top = (runs.freq(temp, point(band, code)) for code in (0, FINE_MID, FINE_TOP))
            lsbs += [pct((middle / bottom) ** (1.0 / FINE_MID)),
                     pct((top / middle) ** (1.0 / (FINE_TOP - FINE_MID)))]
            band_lsbs[temp].append((band, pct((top / bottom) ** (1.0 / FINE_TOP))))
            spans.append(pct(top / bottom))
        out[(temp, "low")] = low / 1e6
        out[(temp, "high")] = high / 1e6

    # The span is unbroken while every band step is inside fine's span.
    if max(steps) >= min(spans):
        raise BenchError(f"band step {max(steps):.2f}% exceeds fine span {min(spans):.2f}%, the span is broken")

    # Lock at each temperature as the sequencer finds it
    bands = band_search(runs, temps)
    fines = fine_search(runs, bands, band_lsbs)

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

    # Figures
    name = {-40: "m40", 27: "27", 105: "105"}
    print(f"cover_low_mhz = {out[(corner_temp, 'low')]:.3f}")
    print(f"cover_high_mhz = {out[(corner_temp, 'high')]:.3f}")
    for temp in TEMPS:
        print(f"cover_low_{name[temp]}_mhz = {out[(float(temp), 'low')]:.3f}")
        print(f"cover_high_{name[temp]}_mhz = {out[(float(temp), 'high')]:.3f}")
    print(f"cover_low_worst_mhz = {max(out[(float(t), 'low')] for t in TEMPS):.3f}")
    print(f"cover_high_worst_mhz = {min(out[(float(t), 'high')] for t in TEMPS):.3f}")
    print(f"band_step_max_pct = {max(steps):.4f}")
    print(f"fine_span_min_pct = {min(spans):.3f}")
    print(f"fine_lsb_min_pct = {min(lsbs):.5f}")
    print(f"fine_lsb_max_pct = {max(lsbs):.5f}")
    print(f"integ_span_down_pct = {100.0 * (centre - integ_low) / centre:.4f}")
    print(f"integ_span_up_pct = {100.0 * (integ_high - centre) / centre:.4f}")
    print(f"integ_lsb_pct = {pct((integ_high / integ_low) ** (1.0 / INTEG_TOP)):.5f}")
    print(f"up_step_pct = {pct(runs.freq(corner_temp, point(band, fine, up=1)) / centre):.4f}")
    print(f"dn_step_pct = {pct(runs.freq(corner_temp, point(band, fine, dn=1)) / centre):.4f}")
    print(f"drift_headroom_pct = {headroom:.4f}")
    print(f"max_freq_mhz = {highest / 1e6:.3f}")
    print(f"lock_band = {band}")
    print(f"lock_fine = {fine}")
    print(f"lock_freq_mhz = {centre / 1e6:.4f}")
    print(f"fine_hold = {FINE_HOLD}")
    print(f"quadrature_error_ui = {clocks['quadrature_error_ui']:.5f}")
    print(f"duty_pct = {clocks['duty_pct']:.4f}")
    print(f"ck90_ui = {clocks['ck90_ui']:.5f}")
    print(f"ck180_ui = {clocks['ck180_ui']:.5f}")
    print(f"ck270_ui = {clocks['ck270_ui']:.5f}")
    print(f"ngspice_runs = {runs.sessions()}")
    print(f"ring_points = {runs.points}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ring_runs.RingRunError, KeyError, ValueError) as error:
        print(f"ring: {error}", file=sys.stderr)
        sys.exit(1)
