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
PARALLEL = 1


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
        self.sessions = 0
        self.points = 0

    def batch(self, wanted):
        # wanted maps a temperature to a list of codes. Codes measured
        # before are skipped, and each temperature runs as one session.
        jobs = []
        for temp, codes in wanted.items():
            fresh = []
            for code in codes:
                if (temp, key(code)) not in self.figures and code not in fresh:
                    fresh.append(code)
            if fresh:
                self.sessions += 1
                folder = self.folder / f"session_{self.sessions:02d}_{temp:g}"
                jobs.append((temp, fresh, folder))

        def run(job):
            temp, codes, folder = job
            return temp, codes, ring_runs.measure(folder, self.header, self.netlist, self.vdd,
                                                  codes, temp=temp)

        with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
            finished = list(pool.map(run, jobs))
        for temp, codes, results in finished:
            self.points += len(codes)
            for code, result in zip(codes, results):
                self.figures[(temp, key(code))] = result

        # Points too slow for the short transient ran in a second session.
        self.sessions += sum(1 for job in jobs if (job[2] / "long").exists())

    def freq(self, temp, code):
        return self.figures[(temp, key(code))]["freq_hz"]

    def get(self, temp, code):
        return self.figures[(temp, key(code))]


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
    # Fine code nearest the target at each temperature. The first guess
    # steps from the hold code by the fine LSB measured nearest that band,
    # then three codes around it are run until two of them bracket the
    # target.
    guesses = {}
    for temp, band in bands.items():
        start = runs.freq(temp, point(band, FINE_HOLD))
        nearest = min(lsbs[temp], key=lambda entry: abs(entry[0] - band))[1]
        guess = FINE_HOLD + round(math.log(TARGET_HZ / start) / math.log(1.0 + nearest / 100.0))
        guesses[temp] = min(max(guess, 1), FINE_TOP - 1)

    fines = {}
    for _ in range(6):
        pending = {temp: guess for temp, guess in guesses.items() if temp not in fines}
        if not pending:
            break
        runs.batch({temp: [point(bands[temp], code) for code in (guess - 1, guess, guess + 1)]
                    for temp, guess in pending.items()})
        for temp, guess in pending.items():
            codes = (guess - 1, guess, guess + 1)
            freqs = [runs.freq(temp, point(bands[temp], code)) for code in codes]
            if freqs[0] <= TARGET_HZ <= freqs[2]:
                fines[temp] = min(codes, key=lambda code: abs(runs.freq(temp, point(bands[temp], code))
                                                              - TARGET_HZ))
            elif freqs[2] < TARGET_HZ:
                if guess + 1 >= FINE_TOP:
                    raise BenchError(f"fine does not reach the target at band {bands[temp]}, {temp:g} C")
                guesses[temp] = min(guess + 2, FINE_TOP - 1)
            else:
                if guess - 1 <= 0:
                    raise BenchError(f"fine does not reach the target at band {bands[temp]}, {temp:g} C")
                guesses[temp] = max(guess - 2, 1)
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
    clocks = runs.get(corner_temp, lock)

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
    print(f"ngspice_runs = {runs.sessions}")
    print(f"ring_points = {runs.points}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ring_runs.RingRunError, KeyError, ValueError) as error:
        print(f"ring: {error}", file=sys.stderr)
        sys.exit(1)
