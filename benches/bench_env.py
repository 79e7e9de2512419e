# ============================================================================
# bench_env.py  what every command bench shares: its error, its environment
# ============================================================================

import os
import resource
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


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
