import json
import sys
from pathlib import Path

from arledsizer.figures import FiguresError, read

CORNERS = ("tt", "ss", "ff")
COLUMNS = (("rin", 0), ("cin", 1), ("bandwidth", 0), ("noise", 1))


def row(variant):
    """One line of the table; a variant without its figures fails."""
    report = variant / "build/signoff/envdet/report.json"
    if not report.is_file():
        raise FiguresError(f"{report}: no such file")
    data = json.loads(report.read_text())
    found = read(variant / "build/signoff/envdet/spec/values.csv")
    cells = [variant.name, data["checks"]["drc"]["status"], data["checks"]["lvs"]["status"],
             f"{data['figures']['envdet.area_um2']:.0f}"]
    for name, side in COLUMNS:
        cells.append(" / ".join(f"{found[(name, corner)][side]:.4g}" for corner in CORNERS))
    return "| " + " | ".join(cells) + " |"


def main(variants):
    print("| variant | drc | lvs | area um2 | least rin tt/ss/ff kOhm | greatest cin pF "
          "| least bandwidth Hz | greatest noise uV |")
    print("|---|---|---|---|---|---|---|---|")
    try:
        for name in variants:
            print(row(Path(name)))
    except (FiguresError, KeyError, ValueError) as problem:
        print(f"table: {problem}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
