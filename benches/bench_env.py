# ============================================================================
# bench_env.py  what every command bench shares: its error, its environment
# ============================================================================

import os
import pathlib
import resource
import subprocess
import sys
import time


class BenchError(Exception):
    """A bench that cannot finish or cannot trust a figure raises this."""


def environment(name):
    # Signoff sets SIGNOFF_HEADER, _NETLIST, _DIR, _VDD and _TEMP; an unset
    # or empty one stops the bench.
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def progress(stage, text=""):
    # Stage lines go to the terminal (stderr), never among the figures.
    stamp = time.strftime("%H:%M:%S")
    print(f"[{stamp}] {stage}{': ' + text if text else ''}", file=sys.stderr, flush=True)


def ngspice_failure(text):
    # ngspice can exit 0 after a stopped transient or a missing vector, so
    # the log decides as well.
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "timestep too small" in lowered \
                or "simulation(s) aborted" in lowered or "no such vector" in lowered:
            return line.strip()
    return None


def run_ngspice(folder, deck_name, log, env=None):
    """Runs one deck in batch mode and returns its log, stopping on any failure."""
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, env=env)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {deck_name}; see {log}")
    failure = ngspice_failure(text)
    if failure:
        raise BenchError(f"ngspice on {deck_name}: {failure}; see {log}")
    return text


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ----------------------------------------------------------------------------
# Cost of a bench run
# ----------------------------------------------------------------------------
def process_cost(pid="self", proc="/proc", ticks=None):
    # utime, stime, cutime and cstime count the process and every child it
    # has waited for, so a bench must reap its workers before it asks.
    ticks = ticks or os.sysconf("SC_CLK_TCK")
    root = pathlib.Path(proc)
    try:
        stat = (root / str(pid) / "stat").read_text()
        uptime = float((root / "uptime").read_text().split()[0])
        fields = stat[stat.rindex(")") + 2:].split()
        user, system, child_user, child_system = (int(field) for field in fields[11:15])
        start = int(fields[19])
    except (OSError, ValueError, IndexError) as error:
        raise BenchError(f"no resource usage for process {pid}: {error}") from error

    cpu = (user + system + child_user + child_system) / ticks
    wall = uptime - start / ticks
    if wall < 0:
        raise BenchError(f"process {pid} started after the clock it is read against")
    return cpu, wall


def print_cost(pid="self"):
    cpu, wall = process_cost(pid)
    print(f"cpu_total_s = {cpu:.6g}")
    print(f"wall_total_s = {wall:.6g}")


if __name__ == "__main__":
    # Shell benches call this with their own $$ as their last step.
    if len(sys.argv) != 3 or sys.argv[1] != "cost":
        print("usage: bench_env.py cost PID", file=sys.stderr)
        sys.exit(2)
    try:
        print_cost(sys.argv[2])
    except BenchError as error:
        print(f"bench_env: {error}", file=sys.stderr)
        sys.exit(1)
