"""Least and greatest of each row and corner in signoff's spec/values.csv."""

import csv
import sys
from pathlib import Path

COLUMNS = ("row", "where", "value", "unit")


class FiguresError(Exception):
    """Refused input: the message names it."""


def spans(rows, name="values.csv"):
    """{(row, corner): (least, greatest, count, unit)} of signoff's value rows."""
    found = {}
    for number, row in enumerate(rows, 2):
        try:
            value = float(row["value"])
            corner = row["where"].split()[0]
        except (KeyError, ValueError, TypeError, IndexError):
            raise FiguresError(f"{name}: line {number} is not a row, corner and value: {row}")
        key = (row["row"], corner)
        least, greatest, count, unit = found.get(key, (value, value, 0, row["unit"]))
        found[key] = (min(least, value), max(greatest, value), count + 1, unit)
    if not found:
        raise FiguresError(f"{name}: no values")
    return found


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FiguresError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not set(COLUMNS) <= set(reader.fieldnames):
            raise FiguresError(f"{path}: the header is not signoff's {', '.join(COLUMNS)}")
        return spans(list(reader), str(path))


def table(found):
    lines = ["| row | corner | runs | least | greatest | unit |", "|---|---|---|---|---|---|"]
    for (row, corner), (least, greatest, count, unit) in sorted(found.items()):
        lines.append(f"| {row} | {corner} | {count} | {least:.4g} | {greatest:.4g} | {unit} |")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m arledsizer.figures build/signoff/NAME/spec/values.csv", file=sys.stderr)
        return 2
    try:
        print(table(read(argv[0])))
    except FiguresError as problem:
        print(f"figures: {problem}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
