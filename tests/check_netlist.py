#!/usr/bin/env python3
# ============================================================================
# check_netlist.py  blocks are kit transistors, the lane only wires
# ============================================================================
# Kind models in signoff does not look inside the cells, so this check does:
# every listed block is its own file holding only kit devices, its own helper
# subcircuits and wire loads, and lane.spice holds only blocks and wire loads.

import pathlib
import sys
import tomllib

# The blocks are the cells that signoff lists, so the two cannot drift apart.
CONFIGURATION = pathlib.Path(__file__).resolve().parents[1] / "signoff" / "datcor.toml"
BLOCKS = tomllib.loads(CONFIGURATION.read_text())["library"]["cells"]
JUNCTIONS = ("ad", "as", "pd", "ps")

# The drawn core is one cell that wires three blocks, so it alone may
# instantiate other blocks.
PARTS = {"dualpath_core": {"hysteresis", "linear", "summer"}}


def logical_lines(path):
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+"):
            if not lines:
                raise ValueError(f"{path}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text.lstrip()[1:])
        else:
            lines.append((number, text.strip()))
    return lines


def instance_model(words):
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) < 2:
        raise ValueError("instance without nodes and a model")
    return positional[-1].lower()


def check_file(path, owner, allowed_models, kit_devices=True):
    faults = []
    defined = []
    depth = 0
    for number, line in logical_lines(path):
        words = line.split()
        head = words[0].lower()
        where = f"{path.name}:{number}"
        if head == ".subckt":
            if depth:
                faults.append(f"{where}: nested .subckt")
            depth += 1
            defined.append(words[1].lower())
            continue
        if head == ".ends":
            depth -= 1
            continue
        if head.startswith("."):
            faults.append(f"{where}: control line {words[0]} in a block file")
            continue
        if not depth:
            faults.append(f"{where}: element outside a subcircuit")
            continue
        kind = head[0]
        if kind == "c":
            if not head.startswith("cw"):
                faults.append(f"{where}: plain capacitor {words[0]} is not a wire load (Cw...)")
            continue
        if kind != "x":
            faults.append(f"{where}: element {words[0]} is not a kit device or a block")
            continue
        model = instance_model(words)
        if model.startswith("sky130_fd_pr__") and kit_devices:
            if "fet" in model:
                given = {word.split("=")[0].lower() for word in words if "=" in word}
                missing = [name for name in JUNCTIONS if name not in given]
                if missing:
                    faults.append(f"{where}: {words[0]} has no {', '.join(missing)}")
            continue
        if model in allowed_models or model.startswith(owner + "_"):
            continue
        faults.append(f"{where}: {words[0]} instantiates {model}, which is not allowed here")
    if depth:
        faults.append(f"{path.name}: .subckt without .ends")
    return defined, faults


def check(folder):
    folder = pathlib.Path(folder)
    faults = []
    for block in BLOCKS:
        path = folder / f"{block}.spice"
        if not path.exists():
            faults.append(f"{path}: missing")
            continue
        defined, found = check_file(path, block, PARTS.get(block, set()))
        faults += found
        if block not in defined:
            faults.append(f"{path.name}: defines no subcircuit {block}")
        for name in defined:
            if name != block and not name.startswith(block + "_"):
                faults.append(f"{path.name}: subcircuit {name} is not named {block}_...")
    lane = folder / "lane.spice"
    if not lane.exists():
        faults.append(f"{lane}: missing")
    else:
        defined, found = check_file(lane, "lane", set(BLOCKS), kit_devices=False)
        faults += found
    return faults


def main(argv):
    if len(argv) != 2:
        print("usage: check_netlist.py FOLDER", file=sys.stderr)
        return 2
    try:
        faults = check(argv[1])
    except (OSError, ValueError) as error:
        print(f"check_netlist: {error}", file=sys.stderr)
        return 2
    for fault in faults:
        print(fault)
    print(f"blocks = {len(BLOCKS)}")
    print(f"faults = {len(faults)}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
