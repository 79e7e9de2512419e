#!/usr/bin/env python3
# ============================================================================
# run_cost.py  CPU and wall time of a signoff run
# ============================================================================

import argparse
import json
import pathlib
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(r"^(cpu_total_s|wall_total_s)\b\s*=?\s*(.*?)\s*$")
AT_ENDS = re.compile(r"_(temp|vdd)_[-+0-9.]+")
SAMPLE = re.compile(r"_sample_\d+$")


class CostError(Exception):
    """A run folder that cannot be costed raises this."""


# ----------------------------------------------------------------------------
# One run folder
# ----------------------------------------------------------------------------
def corner_of(run_name):
    # Temperature and supply ends fold into their process corner, and the
    # mismatch samples into one line of their own.
    name = AT_ENDS.sub("", run_name)
    if SAMPLE.search(name):
        return SAMPLE.sub("", name) + " samples"
    return name.replace("_", " ", 1) if name.count("_") else name


def printed_cpu(log):
    try:
        text = log.read_text()
    except UnicodeDecodeError as error:
        raise CostError(f"{log} is not text: {error}") from error
    if not text.strip():
        raise CostError(f"{log} is empty")

    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        if not re.fullmatch(NUMBER, match.group(2)):
            raise CostError(f"{log}: cannot read '{line.strip()}'")
        found[match.group(1)] = float(match.group(2))
    if len(found) == 1:
        raise CostError(f"{log} prints {next(iter(found))} alone")
    if found and (found["cpu_total_s"] < 0 or found["wall_total_s"] <= 0):
        raise CostError(f"{log} prints a negative or zero time")
    return found.get("cpu_total_s")


def read_run(folder):
    commands = sorted(folder.glob("*.log.cmd"))
    if len(commands) != 1:
        raise CostError(f"{folder} holds {len(commands)} command line files, not one")
    command = commands[0]
    log = command.with_suffix("")
    if not log.is_file():
        raise CostError(f"{folder} has no {log.name}")

    kind = "command" if log.name == "command.log" else "deck"
    logs = [path for path in folder.rglob("*.log") if path.is_file()]
    wall = max(path.stat().st_mtime for path in logs) - command.stat().st_mtime
    if wall < 0:
        raise CostError(f"{folder}: its logs are older than its command line")

    if kind == "deck":
        if not log.read_bytes().strip():
            raise CostError(f"{log} is empty")
        cpu, source = wall, "wall"
    else:
        cpu = printed_cpu(log)
        source = "printed" if cpu is not None else "not printed"
    return {"wall": wall, "cpu": cpu, "source": source, "kind": kind,
            "start": command.stat().st_mtime, "end": command.stat().st_mtime + wall}


def read_spec(spec, label=""):
    runs = []
    benches = sorted(path for path in spec.iterdir() if path.is_dir())
    for bench in benches:
        folders = sorted(path for path in bench.iterdir() if path.is_dir())
        if not folders:
            raise CostError(f"{bench} holds no run")
        for folder in folders:
            run = read_run(folder)
            run.update(bench=bench.name, run=folder.name, corner=corner_of(folder.name), fault=label)
            runs.append(run)
    return runs


# ----------------------------------------------------------------------------
# Whole configuration
# ----------------------------------------------------------------------------
def read_config(config):
    config = pathlib.Path(config)
    report_path = config / "report.json"
    try:
        report = json.loads(report_path.read_text())
    except OSError as error:
        raise CostError(f"no report: {error}") from error
    except json.JSONDecodeError as error:
        raise CostError(f"{report_path} is not JSON: {error}") from error
    if not isinstance(report.get("checks"), dict) or "verdict" not in report:
        raise CostError(f"{report_path} has no checks or no verdict")

    spec = config / "spec"
    if not spec.is_dir():
        raise CostError(f"{config} has no spec folder")
    runs = read_spec(spec)
    if not runs:
        raise CostError(f"{spec} holds no bench")

    faults = config / "faults"
    if faults.is_dir():
        for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
            fault_spec = fault / "run" / "spec"
            if fault_spec.is_dir():
                runs += read_spec(fault_spec, fault.name)

    seconds = {name: check.get("seconds", 0.0) for name, check in report["checks"].items()}
    return {"name": report.get("name", config.name), "verdict": report["verdict"],
            "runs": runs, "check_seconds": seconds}


def group(runs):
    lines = {}
    for run in runs:
        key = (run["fault"], run["bench"], run["corner"])
        line = lines.setdefault(key, {"fault": run["fault"], "bench": run["bench"],
                                      "corner": run["corner"], "runs": 0, "wall": 0.0,
                                      "cpu": 0.0, "sources": set()})
        line["runs"] += 1
        line["wall"] += run["wall"]
        line["cpu"] += run["cpu"] or 0.0
        line["sources"].add(run["source"])
    return list(lines.values())


def totals(runs):
    costed = [run for run in runs if run["cpu"] is not None]
    return {"runs": len(runs), "wall": sum(run["wall"] for run in runs),
            "cpu": sum(run["cpu"] for run in costed), "unprinted": len(runs) - len(costed),
            "span": max(run["end"] for run in runs) - min(run["start"] for run in runs)}


def unprinted_runs(runs):
    return [f"{run['bench']}/{run['run']}" + (f" ({run['fault']})" if run["fault"] else "")
            for run in runs if run["cpu"] is None]


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
SOURCE_WORDS = {"printed": "bench", "wall": "wall", "not printed": "not printed"}
NOTE = ("CPU from: bench, the cpu_total_s that the command bench prints; wall, a deck that "
        "signoff runs in one ngspice thread, whose wall time stands for its CPU time (more "
        "than its CPU time on a loaded machine); not "
        "printed, a command bench that printed no CPU figure, left out of the CPU total.")


def minutes(seconds):
    return f"{seconds / 60:.1f}"


def cost_table(config):
    rows = [("Bench", "Corner", "Runs", "CPU (min)", "Wall (min)", "CPU from")]
    lines = group(config["runs"])
    for line in lines:
        sources = sorted(SOURCE_WORDS[source] for source in line["sources"])
        cpu = minutes(line["cpu"]) if "not printed" not in sources else "-"
        bench = line["bench"] + (f" ({line['fault']})" if line["fault"] else "")
        rows.append((bench, line["corner"], str(line["runs"]), cpu, minutes(line["wall"]),
                     ", ".join(sources)))

    for label, subset in (("benches", [run for run in config["runs"] if not run["fault"]]),
                          ("fault reruns", [run for run in config["runs"] if run["fault"]]),
                          ("total", config["runs"])):
        if not subset:
            continue
        total = totals(subset)
        cpu = minutes(total["cpu"]) + (f" + {total['unprinted']} not printed"
                                       if total["unprinted"] else "")
        rows.append((f"**{label}**", "", str(total["runs"]), cpu, minutes(total["wall"]), ""))

    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    numeric = {2, 3, 4}

    def cells(row):
        return "| " + " | ".join(text.rjust(width) if column in numeric else text.ljust(width)
                                 for column, (text, width) in enumerate(zip(row, widths))) + " |"

    rule = "|" + "|".join(("-" * (width + 1) + ":") if column in numeric else "-" * (width + 2)
                          for column, width in enumerate(widths)) + "|"
    return [cells(rows[0]), rule] + [cells(row) for row in rows[1:]]


def summary(config):
    total = totals(config["runs"])
    spec = config["check_seconds"].get("spec", 0.0)
    faults = config["check_seconds"].get("faults", 0.0)
    return (f"{config['name']}: {total['runs']} runs, {minutes(total['cpu'])} CPU minutes "
            f"from the benches, {minutes(total['wall'])} minutes of run wall time, "
            f"{minutes(total['span'])} minutes from the first run's start to the last run's end. "
            f"The report gives {minutes(spec)} minutes to spec and {minutes(faults)} to faults.")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU and wall time of a signoff run")
    parser.add_argument("config", nargs="+", help="build/signoff/<config> of one whole run")
    parser.add_argument("--unprinted", action="store_true",
                        help="list command runs that print no cpu_total_s instead of failing")
    args = parser.parse_args(argv)

    try:
        configs = [read_config(path) for path in args.config]
        for config in configs:
            missing = unprinted_runs(config["runs"])
            if missing and not args.unprinted:
                raise CostError(f"{config['name']}: {len(missing)} command runs print no "
                                f"cpu_total_s: {', '.join(missing[:6])}")
    except (CostError, OSError) as error:
        print(f"run_cost: {error}", file=sys.stderr)
        return 1

    for config in configs:
        print(f"## {config['name']} ({config['verdict']})")
        print()
        print("\n".join(cost_table(config)))
        print()
        print(NOTE)
        print()
        print(summary(config))
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
