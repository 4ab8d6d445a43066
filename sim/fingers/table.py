import csv
import json
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff")


def values(variant):
    found = {}
    path = variant / "build/signoff/envdet/spec/values.csv"
    if not path.exists():
        return found
    with path.open() as handle:
        for row in csv.DictReader(handle):
            try:
                value = float(row["value"])
            except ValueError:
                continue
            corner = row["where"].split()[0]
            found.setdefault((row["row"], corner), []).append(value)
    return found


def report(variant):
    path = variant / "build/signoff/envdet/report.json"
    if not path.exists():
        return {}
    return json.loads(path.read_text())


def text(value, form):
    return "-" if value is None else format(value, form)


def pick(found, row, corner, choose):
    samples = found.get((row, corner))
    return choose(samples) if samples else None


def main(variants):
    print("| variant | drc | lvs | area um2 | signoff s | least rin kOhm (90) | corner | runs | least rin kOhm | greatest cin pF | least bandwidth Hz |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for name in variants:
        variant = Path(name)
        found = values(variant)
        data = report(variant)
        checks = data.get("checks", {})
        area = data.get("figures", {}).get("envdet.area_um2")
        seconds = variant / "seconds"
        wall = float(seconds.read_text()) if seconds.exists() else None
        every = [value for corner in CORNERS for value in found.get(("rin", corner), [])]
        least = min(every) if every else None
        for corner in CORNERS:
            print("| {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |".format(
                variant.name,
                checks.get("drc", {}).get("status", "-"),
                checks.get("lvs", {}).get("status", "-"),
                text(area, ".1f"),
                text(wall, ".1f"),
                text(least, "g") + " of " + str(len(every)),
                corner,
                len(found.get(("rin", corner), [])),
                text(pick(found, "rin", corner, min), "g"),
                text(pick(found, "cin", corner, max), "g"),
                text(pick(found, "bandwidth", corner, min), "g"),
            ))


if __name__ == "__main__":
    main(sys.argv[1:])
