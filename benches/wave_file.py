# ============================================================================
# wave_file.py  ngspice runs and wave tables of the sampler benches
# ============================================================================

import math

from bench_env import BenchError, run_ngspice


def run_deck(folder, source, log_name):
    """Runs a copy of the deck in folder and reads the waves that it writes."""
    deck = folder / source.name
    deck.write_text(source.read_text())
    run_ngspice(folder, deck.name, folder / log_name)
    return read_waves(folder / "waves")


def read_waves(path):
    if not path.exists():
        raise BenchError(f"{path} was not written")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise BenchError(f"{path} has no header")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"{path} line {number} has {len(fields)} fields")
        for name, field in zip(names, fields):
            value = float(field)
            if not math.isfinite(value):
                raise BenchError(f"{path} line {number} holds {field} in {name}")
            columns[name].append(value)
        time = columns["time"]
        if len(time) > 1 and time[-1] < time[-2]:
            raise BenchError(f"{path} line {number} goes back in time")
    if len(columns["time"]) < 100:
        raise BenchError(f"{path} holds only {len(columns['time'])} points")
    return columns


def crossings(time, values, level, rising):
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, when):
    low, high = 0, len(time) - 1
    if not time[low] <= when <= time[high]:
        raise BenchError(f"{when:.4g} s lies outside the run")
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (when - time[low]) / span if span > 0 else 0.0
    return values[low] + share * (values[high] - values[low])
