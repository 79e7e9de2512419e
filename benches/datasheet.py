#!/usr/bin/env python3
# ============================================================================
# datasheet.py  datasheet from a whole signoff run
# ============================================================================

import argparse
import csv
import json
import pathlib
import re
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import run_cost  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
PLOTS_HEADER = ["file", "kind", "corner", "run", "caption"]
PLOT_KINDS = {"model", "schematic", "extracted", "layout"}
SOURCES = {"model", "schematic", "extracted layout"}
CI_KEYS = {"commit": str, "date": str, "where": str, "cores": int, "wall_min": (int, float),
           "cpu_min": (int, float)}
RELEASE_KEYS = {"config": str, "commit": str, "date": str, "verdict": str}
OUTSIDE_KEYS = {"figure": str, "value": str, "source": str, "bench": str, "corner": str,
                "commit": str}
COMMIT = re.compile(r"[0-9a-f]{7,40}")
DATE = re.compile(r"\d{4}-\d{2}-\d{2}")

# Benches whose rows come from no transistor netlist
BENCH_SOURCES = {
    "logic_bench": "logic around the model",
    "logic_reset": "RTL in Icarus",
    "flow":        "routed logic",
}
NETLIST_SOURCES = {"schematic": "schematic", "layout": "extracted layout"}


class DatasheetError(Exception):
    """A missing or garbled input raises this."""


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def read_text(path, what):
    try:
        return pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"cannot read {what} ({path}): {error}") from error


def checked_table(raw, keys, where):
    if not isinstance(raw, dict):
        raise DatasheetError(f"{where} is not a table")
    for key, kind in keys.items():
        if key not in raw:
            raise DatasheetError(f"{where} has no {key}")
        if not isinstance(raw[key], kind) or isinstance(raw[key], bool):
            raise DatasheetError(f"{where}: {key} has the wrong type")
    if "commit" in raw and not COMMIT.fullmatch(raw["commit"]):
        raise DatasheetError(f"{where}: commit '{raw['commit']}' is not a hash")
    if "date" in raw and not DATE.fullmatch(raw["date"]):
        raise DatasheetError(f"{where}: date '{raw['date']}' is not YYYY-MM-DD")
    return raw


def read_runs(path):
    try:
        runs = tomllib.loads(read_text(path, "the runs file"))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not TOML: {error}") from error

    ci = checked_table(runs.get("ci"), CI_KEYS, f"{path} [ci]")
    if ci["cores"] <= 0 or ci["wall_min"] <= 0 or ci["cpu_min"] <= 0:
        raise DatasheetError(f"{path} [ci]: cores, wall_min and cpu_min must be positive")
    releases = [checked_table(entry, RELEASE_KEYS, f"{path} [[release]] {number + 1}")
                for number, entry in enumerate(runs.get("release", []))]
    outside = [checked_table(entry, OUTSIDE_KEYS, f"{path} [[outside]] {number + 1}")
               for number, entry in enumerate(runs.get("outside", []))]
    for entry in outside:
        if entry["source"] not in SOURCES:
            raise DatasheetError(f"{path}: outside source '{entry['source']}' is none of "
                                 f"{', '.join(sorted(SOURCES))}")
    return {"ci": ci, "release": releases, "outside": outside}


def read_pending(path):
    rows = []
    for number, line in enumerate(read_text(path, "the pending list").splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise DatasheetError(f"{path} line {number}: '{parts[0]}' gives no reason")
        rows.append((parts[0], parts[1].strip()))
    if not rows:
        raise DatasheetError(f"{path} lists nothing")
    return rows


def read_plots(path):
    path = pathlib.Path(path)
    if not path.exists():
        return None
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != PLOTS_HEADER:
            raise DatasheetError(f"{path}: header is {header}, not {','.join(PLOTS_HEADER)}")
        plots = []
        for number, row in enumerate(reader, 2):
            if len(row) != len(PLOTS_HEADER) or not all(field.strip() for field in row):
                raise DatasheetError(f"{path} line {number}: expected five fields")
            plot = dict(zip(PLOTS_HEADER, (field.strip() for field in row)))
            if plot["kind"] not in PLOT_KINDS:
                raise DatasheetError(f"{path} line {number}: kind '{plot['kind']}' is none of "
                                     f"{', '.join(sorted(PLOT_KINDS))}")
            if not (path.parent / plot["file"]).is_file():
                raise DatasheetError(f"{path} line {number}: no plot {plot['file']} in doc/")
            plots.append(plot)
    return plots


def table_rows(text, path):
    rows = []
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise DatasheetError(f"{path} holds no table")
    header = [cell.strip() for cell in lines[0].strip().strip("|").split("|")]
    if header != TABLE_HEADER:
        raise DatasheetError(f"{path}: header is {header}")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(TABLE_HEADER):
            # A row's words may hold a bar only if signoff escapes it, which it does not.
            raise DatasheetError(f"{path}: cannot read '{line[:60]}'")
        rows.append(dict(zip(TABLE_HEADER, cells)))
    return rows


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != VALUES_HEADER:
            raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
        for number, row in enumerate(reader, 2):
            if len(row) != len(VALUES_HEADER):
                raise DatasheetError(f"{path} line {number}: expected five fields")
            name, where, value, unit, netlist = row
            try:
                number_value = float(value)
            except ValueError as error:
                raise DatasheetError(f"{path} line {number}: '{value}' is no number") from error
            values.setdefault(name, []).append({"where": where, "value": number_value,
                                                "unit": unit, "netlist": netlist})
    if not values:
        raise DatasheetError(f"{path} holds no value")
    return values


def read_spec(config_dir):
    spec = pathlib.Path(config_dir) / "spec"
    table = table_rows(read_text(spec / "table.md", "the spec table"), spec / "table.md")
    try:
        values = read_values(spec / "values.csv")
    except OSError as error:
        raise DatasheetError(f"cannot read {spec / 'values.csv'}: {error}") from error

    # table.md names no row, so its lines are matched to values.csv in order
    # and each match is checked on its worst point.
    names = list(values)
    if len(names) != len(table):
        raise DatasheetError(f"{spec}: table.md has {len(table)} rows and values.csv {len(names)}")
    rows = []
    for name, line in zip(names, table):
        points = values[name]
        if line["Where"] not in {point["where"] for point in points}:
            raise DatasheetError(f"{spec}: row {name} has no value at '{line['Where']}'")
        netlists = {point["netlist"] for point in points}
        if len(netlists) != 1:
            raise DatasheetError(f"{spec}: row {name} mixes netlists {sorted(netlists)}")
        status = line["Status"]
        if not re.match(r"(met|missed)\b", status):
            raise DatasheetError(f"{spec}: row {name} has status '{status}'")
        rows.append({"name": name, "about": line["Row"], "limit": line["Limit"],
                     "worst": line["Worst"], "unit": line["Unit"], "where": line["Where"],
                     "least": line["Least"], "greatest": line["Greatest"],
                     "met": status.startswith("met"), "stretch": "(stretch)" in status,
                     "netlist": netlists.pop(), "corners": [point["where"] for point in points]})
    return rows


def read_report(config_dir):
    path = pathlib.Path(config_dir) / "report.json"
    try:
        report = json.loads(read_text(path, "the report"))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from error
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise DatasheetError(f"{path} has no checks")
    for key in ("name", "verdict", "release"):
        if key not in report:
            raise DatasheetError(f"{path} has no {key}")
    notes = []
    for check in report["checks"].values():
        for note in check.get("notes", []):
            if note not in notes:
                notes.append(note)
    return {"name": report["name"], "verdict": report["verdict"], "release": report["release"],
            "not_run": report.get("not_run", []), "notes": notes,
            "checks": {name: check.get("status", "") for name, check in report["checks"].items()}}


def read_row_benches(signoff_dir, config):
    # Rows come from the configuration and the files it includes.
    benches, seen = {}, set()
    queue = [pathlib.Path(signoff_dir) / f"{config}.toml"]
    while queue:
        path = queue.pop()
        if path in seen:
            continue
        seen.add(path)
        try:
            data = tomllib.loads(read_text(path, "a sign-off configuration"))
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path} is not TOML: {error}") from error
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            queue.append(pathlib.Path(signoff_dir).parent / include)
        for row in data.get("spec", []):
            if "name" in row and "figure" in row:
                benches[row["name"]] = row["figure"].split(".")[0]
    return benches


def source_of(row, bench):
    netlist = NETLIST_SOURCES.get(row["netlist"])
    if bench == "model":
        if not netlist:
            raise DatasheetError(f"row {row['name']}: model rows need a netlist, not '{row['netlist']}'")
        return f"model, block runs on the {netlist}"
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    if not netlist:
        raise DatasheetError(f"row {row['name']}: netlist '{row['netlist']}' names no source")
    return netlist


# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------
BLOCKS = [
    ("plate_bias", "Biases the receive plates near 0.7 vdd with a plate time constant near 0.5 UI"),
    ("preamp", "Three CML stages with a slow offset loop, at least 10 dB and 2 GHz"),
    ("hysteresis", "Latches on each edge pulse with a window near 80 mV"),
    ("linear", "Same topology with negative feedback, passes the edge itself"),
    ("summer", "Adds the hysteresis and linear paths into the samplers"),
    ("sampler", "Four StrongARM samplers on ck0, ck90, ck180 and ck270"),
    ("monitor", "StrongARM on ck0 with a 6-bit threshold DAC for margin scans"),
    ("ring", "Four-stage ring at 750 MHz with band, fine, integ and proportional inputs"),
    ("clock_buffer", "Ring phases to full-swing ck0, ck90, ck180 and ck270"),
    ("bbpd", "Half-rate bang-bang phase detector driving up and dn"),
    ("divider", "Divides ck0 by 2, 4 and 8 for the demultiplexers and word_clk"),
    ("demux", "1:4 demultiplexer, one for each of the five streams"),
    ("bias", "Constant-gm currents and the ring's temperature-weighted current, with start-up"),
    ("datcor_logic", "Sequencer, frequency detector, integral loop, PRBS and margin scan"),
]


def table(header, rows, numeric=()):
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]

    def cells(row):
        return "| " + " | ".join(str(text).rjust(width) if column in numeric
                                 else str(text).ljust(width)
                                 for column, (text, width) in enumerate(zip(row, widths))) + " |"

    rule = "|" + "|".join(("-" * (width + 1) + ":") if column in numeric else "-" * (width + 2)
                          for column, width in enumerate(widths)) + "|"
    return [cells(header), rule] + [cells(row) for row in rows]


def design_section():
    lines = ["## 1. Design", "",
             "DATCOR is the receiver of a capacitively coupled die-to-die link on SKY130. It takes "
             "one differential lane from the receive plates to 16-bit words at 1.5 Gb/s NRZ, from a "
             "1.8 V supply (±5%) over -40 to 105 °C. Only edge pulses cross the 80 fF coupling "
             "capacitors, so a dual-path front end restores NRZ. A half-rate ring CDR, trained by "
             "its own logic against a 93.75 MHz reference, clocks four samplers, and the "
             "demultiplexers hand the bits to the logic.", "",
             "The lane contains the blocks below. The hysteresis stage, the linear stage and the "
             "summer are drawn as one cell, dualpath_core.", ""]
    lines += table(["Block", "Function"], [[f"`{name}`", text] for name, text in BLOCKS])
    return lines + [""]


def run_section(ci, reports, rows_by_config):
    lines = ["## 2. Run", "",
             f"Sections 3 to 6 give the figures of one whole `signoff run` of every configuration, "
             f"made at commit {ci['commit']} on {ci['date']}. The run is described below.", ""]
    lines += table(["Item", "Value"], [
        ["Commit", ci["commit"]],
        ["Date", ci["date"]],
        ["Kind", "whole `signoff run` of every configuration, as CI makes it"],
        ["Where", ci["where"]],
        ["Wall time", f"{ci['wall_min']:g} minutes on {ci['cores']} cores"],
        ["CPU time", f"{ci['cpu_min']:g} minutes"],
    ])
    lines += ["", "The verdict of each configuration is given below.", ""]
    verdicts = []
    for name, report in reports.items():
        rows = rows_by_config[name]
        missed = [row["name"] for row in rows if not row["met"] and not row["stretch"]]
        stretch = [row for row in rows if row["stretch"]]
        verdicts.append([name, report["verdict"], str(len(rows)),
                         str(sum(row["met"] for row in rows if not row["stretch"])),
                         ", ".join(missed) or "none", str(len(stretch))])
    lines += table(["Configuration", "Verdict", "Rows", "Met", "Missed", "Stretch"], verdicts)
    for name, report in reports.items():
        lines += ["", f"The report of {name} carries these notes:", ""]
        lines += [f"- {note}" for note in report["notes"]] or ["- none"]
        if report["not_run"]:
            lines += ["", f"It did not run: {', '.join(report['not_run'])}."]
    return lines + [""]


def and_list(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def corner_words(corners):
    # Points such as "ss temp=-40 vdd=1.71" or "tt sample 13" are told by
    # their processes, parameter values and sample count.
    processes, parameters, samples, count = [], {}, set(), len(corners)
    for corner in corners:
        words = corner.replace(",", " ").split()
        if words and words[0] not in processes:
            processes.append(words[0])
        rest = words[1:]
        if len(rest) == 2 and rest[0] == "sample":
            samples.add(rest[1])
            continue
        statistic = re.fullmatch(r"(\w+) of (\d+) samples", " ".join(rest))
        if statistic:
            samples.update(f"{statistic.group(1)} {index}" for index in range(int(statistic.group(2))))
            continue
        for word in rest:
            key, _, value = word.partition("=")
            if not value:
                raise DatasheetError(f"cannot read the point '{corner}'")
            values = parameters.setdefault(key, [])
            if value not in values:
                values.append(value)
    text = and_list(processes)
    if parameters:
        text += " at " + ", ".join(f"{key} {and_list(values)}" for key, values in parameters.items())
    if samples:
        text += f", {len(samples)} samples"
    return text + (f" ({count} points)" if count > len(processes) else "")


def figures_section(rows_by_config, benches_by_config, pending_keys, commit):
    lines = ["## 3. Figures", "",
             "Each row is held at every point listed in its points column. The source column says "
             "whether a figure comes from the model, the schematic or an extracted layout. Model "
             "rows come from the model, whose parameters are block runs of the netlist named. "
             "Worst and range are over the points listed. A transistor "
             "run proves no low error rate and gives only the count of bits compared, and error "
             "counts of the model are estimates with the jitter that their rows assume.", ""]
    section = 1
    for config, rows in rows_by_config.items():
        order = []
        for row in rows:
            bench = benches_by_config[config].get(row["name"])
            if bench is None:
                raise DatasheetError(f"row {row['name']} of {config} is in no [[spec]] of signoff/")
            if bench not in order:
                order.append(bench)
        for bench in order:
            bench_rows = [row for row in rows if benches_by_config[config][row["name"]] == bench]
            body = []
            for row in bench_rows:
                status = "met" if row["met"] else "missed"
                if f"{config}:spec:{row['name']}" in pending_keys:
                    status += ", pending"
                if row["stretch"]:
                    status += " (stretch)"
                unit = f" {row['unit']}" if row["unit"] else ""
                spread = (row["worst"] if row["least"] == row["greatest"]
                          else f"{row['least']} to {row['greatest']}")
                body.append([f"`{row['name']}`", row["about"], row["limit"] + unit,
                             row["worst"] + unit, row["where"], spread + unit,
                             corner_words(row["corners"]), source_of(row, bench), status])
            lines += [f"### 3.{section} {bench} bench, {config}", "",
                      f"The table gives the rows of the {bench} bench in the {config} "
                      f"configuration, from the whole signoff run of commit {commit}.", ""]
            lines += table(["Row", "Figure", "Limit", "Worst", "Worst at", "Range", "Points",
                            "Source", "Status"], body)
            lines.append("")
            section += 1
    return lines


def stretch_section(rows_by_config):
    lines = ["## 4. Stretch rows", "",
             "Stretch rows are printed with their figures and gate nothing. The table gives them.", ""]
    body = [[f"`{row['name']}`", config, f"{row['worst']} {row['unit']}", row["limit"],
             row["where"], "met" if row["met"] else "missed"]
            for config, rows in rows_by_config.items() for row in rows if row["stretch"]]
    if not body:
        return lines[:2] + ["No configuration has a stretch row.", ""]
    return lines + table(["Row", "Configuration", "Worst", "Limit", "Worst at", "Status"], body) + [""]


def pending_section(pending):
    keys = [key for key, _ in pending]
    lines = ["## 5. Pending", "",
             "A row of a configuration (CONFIGURATION:spec:ROW) or a part of the specification that "
             "is not met yet stands in signoff/pending, and no release is cut while one does, "
             "except a row that three recorded attempts show out of reach. The table gives every "
             "row of that list, with its reason.", ""]
    lines += table(["Key", "Reason"], [[f"`{key}`", reason] for key, reason in pending])
    lines.append("")
    if "ci_time" in keys:
        lines.append("The ci_time row keeps a release open for as long as CI misses its aim of "
                     "45 minutes on 8 cores and 300 CPU minutes (the specification aims at 30 minutes).")
    else:
        lines.append("ci_time is not pending, so CI time keeps no release open.")
    return lines + [""]


def cost_section(ci, costs):
    lines = ["## 6. CI time", "",
             f"The whole run took {ci['wall_min']:g} minutes of wall time and {ci['cpu_min']:g} "
             f"CPU minutes ({ci['where']}). Each configuration's cost is given below by bench and "
             "corner, from its run folders. Wall time runs from a run's command line file to its "
             "last log, and the ends of temperature and supply are counted with their process "
             "corner. CPU time is the cpu_total_s that a command bench prints. A deck that signoff "
             "runs itself has ngspice on one thread, so its wall time stands for its CPU time, and "
             "overstates it on a loaded machine. Fault "
             "reruns carry the name of their fault.", ""]
    for number, (name, config) in enumerate(costs.items(), 1):
        total = run_cost.totals(config["runs"])
        lines += [f"### 6.{number} {name}", "",
                  f"The table gives the cost of the {name} configuration.", ""]
        lines += run_cost.cost_table(config)
        lines += ["", f"The runs of {name} add up to {total['cpu'] / 60:.1f} CPU minutes "
                      f"from the benches' own figures and {total['wall'] / 60:.1f} minutes of "
                      f"run wall time. The first run started {total['span'] / 60:.1f} minutes "
                      f"before the last one ended."]
        if total["unprinted"]:
            lines += ["", f"{total['unprinted']} command runs printed no CPU figure, so their "
                          "CPU time is not in the table: "
                          f"{', '.join(run_cost.unprinted_runs(config['runs']))}."]
        lines.append("")
    return lines


def release_section(configs, releases):
    lines = ["## 7. Release verdict", "",
             "A release verdict comes from `signoff run --release` of a configuration."]
    for number, config in enumerate(configs, 1):
        lines += ["", f"### 7.{number} {config}", ""]
        made = [entry for entry in releases if entry["config"] == config]
        if not made:
            lines.append(f"No release run of {config} has been made.")
            continue
        lines += [f"The table gives the release runs of {config}.", ""]
        lines += table(["Commit", "Date", "Verdict"],
                       [[entry["commit"], entry["date"], entry["verdict"]] for entry in made])
    return lines + [""]


def plots_section(plots):
    lines = ["## 8. Plots", ""]
    if plots is None:
        return lines + ["No plots were drawn with their runs recorded, because doc/plot_runs.csv, "
                        "which `make plots` writes, is missing.", ""]
    if not plots:
        return lines + ["doc/plot_runs.csv lists no plot.", ""]
    lines += ["The table gives the plots in doc/ with the runs that made them.", ""]
    lines += table(["File", "Kind", "Corner", "Run", "Caption"],
                   [[plot["file"], plot["kind"], plot["corner"], plot["run"], plot["caption"]]
                    for plot in plots])
    return lines + [""]


def outside_section(outside):
    lines = ["## 9. Runs outside CI", ""]
    if not outside:
        return lines + ["No figure from a run outside CI is recorded in doc/runs.toml.", ""]
    lines += ["Figures from runs outside CI that the documents cite are given below with their "
              "runs. No row holds them.", ""]
    lines += table(["Figure", "Value", "Source", "Bench", "Corner", "Commit"],
                   [[entry["figure"], entry["value"], entry["source"], entry["bench"],
                     entry["corner"], entry["commit"]] for entry in outside])
    return lines + [""]


# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------
def build(run_dir, runs_path, pending_path, plots_path, signoff_dir, configs):
    runs = read_runs(runs_path)
    pending = read_pending(pending_path)
    plots = read_plots(plots_path)

    reports, rows_by_config, benches_by_config, costs = {}, {}, {}, {}
    for config in configs:
        folder = pathlib.Path(run_dir) / config
        if not folder.is_dir():
            raise DatasheetError(f"no run folder {folder}")
        reports[config] = read_report(folder)
        rows_by_config[config] = read_spec(folder)
        benches_by_config[config] = read_row_benches(signoff_dir, config)
        try:
            costs[config] = run_cost.read_config(folder)
        except (run_cost.CostError, OSError) as error:
            raise DatasheetError(f"cost of {config}: {error}") from error

    ci = runs["ci"]
    lines = ["# DATCOR receiver datasheet", "",
             f"This datasheet is generated by `make datasheet` (benches/datasheet.py) from the "
             f"whole signoff run of commit {ci['commit']} ({ci['date']}), doc/runs.toml and "
             "signoff/pending, and is committed with its generator.", ""]
    lines += design_section()
    lines += run_section(ci, reports, rows_by_config)
    lines += figures_section(rows_by_config, benches_by_config, {key for key, _ in pending},
                             ci["commit"])
    lines += stretch_section(rows_by_config)
    lines += pending_section(pending)
    lines += cost_section(ci, costs)
    lines += release_section(configs, runs["release"])
    lines += plots_section(plots)
    lines += outside_section(runs["outside"])
    return "\n".join(lines).rstrip() + "\n"


def configurations(signoff_dir):
    names = sorted(path.stem for path in pathlib.Path(signoff_dir).glob("*.toml")
                   if not path.name.endswith(".limits.toml"))
    if not names:
        raise DatasheetError(f"no configuration in {signoff_dir}")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet from a whole signoff run")
    parser.add_argument("--run", default="build/signoff", help="build/signoff of the whole run")
    parser.add_argument("--runs", default="doc/runs.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--plots", default="doc/plot_runs.csv")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--configs", nargs="+", help="configurations, every one in --signoff unless given")
    parser.add_argument("--out", default="doc/datasheet.md")
    args = parser.parse_args(argv)

    try:
        configs = args.configs or configurations(args.signoff)
        text = build(args.run, args.runs, args.pending, args.plots, args.signoff, configs)
        pathlib.Path(args.out).write_text(text)
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
