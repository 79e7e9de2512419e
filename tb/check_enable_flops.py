#!/usr/bin/env python3
# ============================================================================
# check_enable_flops.py  enables driven straight from flops
# ============================================================================
import argparse
import json
import pathlib
import subprocess
import sys

FINE_FLOPS = ("$_DFF_", "$_DFFE_", "$_SDFF_", "$_SDFFE_", "$_SDFFCE_", "$_DFFSR_", "$_DFFSRE_",
              "$_ALDFF_", "$_ALDFFE_")
COARSE_FLOPS = {"$dff", "$adff", "$sdff", "$dffe", "$adffe", "$sdffe", "$sdffce", "$dffsr", "$dffsre",
                "$aldff", "$aldffe"}


class NetlistError(Exception):
    pass


def is_flop(cell_type):
    return cell_type in COARSE_FLOPS or cell_type.startswith(FINE_FLOPS)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def synthesise(sources, top, netlist):
    script = (f"read_slang {' '.join(str(s) for s in sources)} --top {top}; "
              f"synth -top {top}; flatten; write_json {netlist}")
    pathlib.Path(netlist).unlink(missing_ok=True)
    try:
        run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    except FileNotFoundError as error:
        raise NetlistError("yosys is not on the PATH") from error
    if run.returncode != 0:
        raise NetlistError(f"yosys failed: {(run.stderr or run.stdout).strip()[-400:]}")


def load(netlist, top):
    try:
        data = json.loads(pathlib.Path(netlist).read_text())
    except OSError as error:
        raise NetlistError(f"cannot read {netlist}: {error.strerror}") from error
    except ValueError as error:
        raise NetlistError(f"{netlist} is not JSON: {error}") from error
    try:
        module = data["modules"][top]
        module["ports"], module["cells"], module["netnames"]
    except (KeyError, TypeError) as error:
        raise NetlistError(f"{netlist} holds no module {top} with ports, cells and nets") from error
    return module


# Every driver of every bit: (cell, type, port), or the top's input ports.
def drivers(module):
    found = {}
    for name, port in module["ports"].items():
        if port["direction"] in ("input", "inout"):
            for bit in port["bits"]:
                found.setdefault(bit, []).append((name, "input port", name))
    for name, cell in module["cells"].items():
        directions = cell.get("port_directions")
        if directions is None:
            raise NetlistError(f"cell {name} ({cell['type']}) has no port directions")
        for pin, bits in cell["connections"].items():
            if directions.get(pin) in ("output", "inout"):
                for bit in bits:
                    found.setdefault(bit, []).append((name, cell["type"], pin))
    return found


def flop_inputs(module):
    return {bit for cell in module["cells"].values() if is_flop(cell["type"])
            for bit in cell["connections"].get("D", [])}


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
def bit_problem(bit, driven, label):
    if isinstance(bit, str):
        return f"{label} is the constant {bit}"
    sources = driven.get(bit, [])
    if len(sources) != 1:
        return f"{label} has {len(sources)} drivers"
    cell, cell_type, pin = sources[0]
    if not is_flop(cell_type) or pin != "Q":
        return f"{label} is driven by {cell_type} {cell} pin {pin}, not a flop output"
    return None


def check_port(module, driven, name):
    port = module["ports"].get(name)
    if port is None:
        return [f"no port {name}"]
    if port["direction"] != "output":
        return [f"{name} is an {port['direction']} port"]
    problems = [bit_problem(bit, driven, f"{name}[{i}]") for i, bit in enumerate(port["bits"])]
    return [p for p in problems if p]


def check_feed(module, driven, d_inputs, name, sink):
    nets = module["netnames"]
    if name not in nets:
        return [f"no net {name}"]
    if sink not in nets:
        return [f"no net {sink}"]
    problems = []
    for i, bit in enumerate(nets[name]["bits"]):
        label = f"{name}[{i}]"
        if bit not in nets[sink]["bits"]:
            problems.append(f"{label} is not a bit of {sink}")
        elif bit not in d_inputs:
            problems.append(f"{label} reaches {sink} but no flop's D input")
        problem = bit_problem(bit, driven, label)
        if problem:
            problems.append(problem)
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fails unless every named net is a flop output.")
    parser.add_argument("netlist", help="Yosys JSON netlist, written first when --sources is given")
    parser.add_argument("--top", required=True)
    parser.add_argument("--sources", nargs="+", help="SystemVerilog sources to synthesise")
    parser.add_argument("--port", action="append", default=[], help="output port of the top")
    parser.add_argument("--feeds", action="append", default=[], metavar="NET:SINK",
                        help="net of the top that must reach flop D inputs on the net SINK")
    args = parser.parse_args(argv)

    try:
        if not args.port and not args.feeds:
            raise NetlistError("no net to check")
        feeds = []
        for spec in args.feeds:
            name, _, sink = spec.partition(":")
            if not name or not sink:
                raise NetlistError(f"--feeds {spec} is not NET:SINK")
            feeds.append((name, sink))
        if args.sources:
            synthesise(args.sources, args.top, args.netlist)
        module = load(args.netlist, args.top)
        driven = drivers(module)
        d_inputs = flop_inputs(module)
    except NetlistError as error:
        print(f"check_enable_flops: {error}", file=sys.stderr)
        return 2

    failed = 0
    checks = [(name, check_port(module, driven, name)) for name in args.port]
    checks += [(f"{name} into {sink}", check_feed(module, driven, d_inputs, name, sink)) for name, sink in feeds]
    for label, problems in checks:
        if problems:
            failed += 1
            print(f"FAIL {label}: " + "; ".join(problems))
        else:
            print(f"ok   {label}")
    print(f"enable_nets = {len(checks)}")
    print(f"enable_failures = {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
