#!/usr/bin/env python3
# ============================================================================
# plot_runs.py  run list and PNG output of the doc figures
# ============================================================================
# Usage: plot_runs.py CSV FILE KIND CORNER RUN_FOLDER CAPTION

import csv
import io
import pathlib
import subprocess
import sys

COLUMNS = ("file", "kind", "corner", "run", "caption")
KINDS = ("model", "schematic", "extracted", "layout")


class PlotError(Exception):
    pass


def commit_of(folder):
    """Short commit of the checkout that holds folder, or '' outside git."""
    folder = pathlib.Path(folder)
    if not folder.exists():
        raise PlotError(f"{folder} is missing")
    start = folder if folder.is_dir() else folder.parent
    result = subprocess.run(["git", "-C", str(start), "log", "-1", "--format=%h"],
                            capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else ""


def run_name(folder):
    commit = commit_of(folder)
    return f"{folder} at {commit}" if commit else str(folder)


def read_rows(path):
    path = pathlib.Path(path)
    if not path.exists():
        return []
    with path.open(newline="") as table:
        reader = csv.DictReader(table)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise PlotError(f"{path} does not have the columns {','.join(COLUMNS)}")
        return list(reader)


def record(path, file, kind, corner, run, caption):
    """Adds one figure's row, replacing an older row for the same file."""
    if kind not in KINDS:
        raise PlotError(f"kind {kind!r} is not one of {', '.join(KINDS)}")
    for name, value in (("file", file), ("corner", corner), ("run", run), ("caption", caption)):
        if not value.strip():
            raise PlotError(f"a plot row needs a {name}")
    rows = [row for row in read_rows(path) if row["file"] != file]
    rows.append(dict(zip(COLUMNS, (file, kind, corner, run, caption))))
    rows.sort(key=lambda row: row["file"])
    with pathlib.Path(path).open("w", newline="") as table:
        writer = csv.DictWriter(table, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def save_png(figure, path, dpi):
    """Saves a figure on a 64-colour palette, which keeps a plot of many
    anti-aliased traces to a few tens of kB."""
    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=dpi)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB")
    image.quantize(colors=64, method=Image.Quantize.MEDIANCUT).save(path, optimize=True)


def main(argv):
    if len(argv) != 7:
        print("usage: plot_runs.py CSV FILE KIND CORNER RUN_FOLDER CAPTION", file=sys.stderr)
        return 2
    csv_path, file, kind, corner, folder, caption = argv[1:]
    try:
        record(csv_path, file, kind, corner, run_name(folder), caption)
    except PlotError as error:
        print(f"plot_runs.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
