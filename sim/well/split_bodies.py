"""Give every nfet of an extracted netlist a body resistor {rwell} to its body net."""

import sys


def split(text):
    lines, count = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and any(word.startswith("sky130_fd_pr__nfet") for word in words):
            count += 1
            body = words[4]
            words[4] = f"wellbody{count}"
            lines.append(" ".join(words))
            lines.append(f"Rwell{count} wellbody{count} {body} {{rwell}}")
        else:
            lines.append(line)
    if not count:
        raise SystemExit("split_bodies: no nfet in the netlist")
    return "\n".join(lines) + "\n", count


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: split_bodies.py EXTRACTED.spice OUT.spice")
    text, count = split(open(sys.argv[1]).read())
    open(sys.argv[2], "w").write(text)
    print(f"split_bodies: {count} bodies given a resistor", file=sys.stderr)
