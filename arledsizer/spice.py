import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

FATAL = ("could not find a valid modelname", "singular matrix", "Timestep too small",
         "simulation(s) aborted", "no such vector")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}


class SpiceError(Exception):
    """A failed ngspice call or an unreadable result: the message names it."""


def run(deck, folder, name="deck", timeout=600):
    """Run a deck in a folder of its own with one thread; returns the log text."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # as signoff runs the kit
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
    (folder / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{folder / name}.sp: ngspice ran past {timeout} s")
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    trouble = [line.strip() for line in log.splitlines()
               if line.lstrip().lower().startswith("error") or any(mark in line for mark in FATAL)]
    if result.returncode or trouble:
        reason = trouble[0] if trouble else f"exit status {result.returncode}"
        raise SpiceError(f"{folder / name}.sp: ngspice failed: {reason}")
    return log


def read_raw(path):
    """Plots of an ngspice binary raw file: a list of (name, {vector: array})."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: raw file not found")
    data = path.read_bytes()
    plots, position = [], 0
    while position < len(data):
        header = {}
        names = []
        while True:
            end = data.find(b"\n", position)
            if end < 0:
                raise SpiceError(f"{path}: truncated header")
            line = data[position:end].decode("latin-1")
            position = end + 1
            if line.startswith("Binary:"):
                break
            if line.startswith("Variables:"):
                count = int(header["No. Variables"])
                for _ in range(count):
                    end = data.find(b"\n", position)
                    words = data[position:end].decode("latin-1").split()
                    position = end + 1
                    names.append(words[1])
                continue
            key, _, value = line.partition(":")
            header[key.strip()] = value.strip()
        try:
            count = int(header["No. Variables"])
            points = int(header["No. Points"])
        except (KeyError, ValueError):
            raise SpiceError(f"{path}: garbled header")
        complex_ = "complex" in header.get("Flags", "")
        width = 16 if complex_ else 8
        size = count * points * width
        if position + size > len(data):
            raise SpiceError(f"{path}: truncated data")
        values = np.frombuffer(data[position:position + size], dtype="<f8")
        position += size
        if complex_:
            values = values[0::2] + 1j * values[1::2]
        values = values.reshape(points, count)
        plots.append((header.get("Plotname", ""), {name: values[:, k] for k, name in enumerate(names)}))
    return plots


# netlists

def logical_lines(text):
    """Lines with their + continuations folded in."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def base_net(net):
    # with "rc" a net's other pieces are NET__*
    return net.split("__")[0]


def number(word):
    """A SPICE number with its scale factor; ValueError where it is none."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?\w*", word.lower())
    if not match:
        raise ValueError(word)
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def subcircuit(lines, cell, name="netlist"):
    """Indices of a subcircuit's .subckt and .ends lines."""
    start = next((k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\b", line, re.I)), None)
    if start is None:
        raise SpiceError(f"{name}: no .subckt {cell}")
    end = next((k for k in range(start, len(lines)) if re.match(r"\.ends\b", lines[k], re.I)), None)
    if end is None:
        raise SpiceError(f"{name}: .subckt {cell} has no .ends")
    return start, end


def join_nets(lines, start, end, joined):
    """Lines with the pieces of every joined net made one node, and the resistors and capacitors
    between pieces of one such net dropped, with their count."""
    kept, dropped = [], 0
    for k, line in enumerate(lines):
        words = line.split()
        if start < k < end and words and words[0][0] in "RrCc" and len(words) >= 4 \
                and base_net(words[1]) == base_net(words[2]) and joined(base_net(words[1])):
            dropped += 1
            continue
        if start < k < end and words and not words[0].startswith("*"):
            line = " ".join([base_net(word) if joined(base_net(word)) else word for word in words])
        kept.append(line)
    return kept, dropped


def merge_fingers(lines, start, end, joined):
    """Fingers of a device on the same joined nets made one instance of m fingers, with the mean
    junction areas and perimeters; the count of instances removed."""
    groups, order = {}, []
    for k in range(start + 1, end):
        words = lines[k].split()
        if not words or words[0][0] not in "Xx" or len(words) < 6 or not words[5].startswith("sky130_fd_pr__"):
            continue
        if not all(joined(net) for net in words[1:5]):
            continue
        sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if set(sizes) - {"ad", "as", "pd", "ps", "w", "l"} or not {"w", "l"} <= set(sizes):
            continue
        key = (tuple(words[1:6]), sizes["w"], sizes["l"])
        if key not in groups:
            order.append(key)
        groups.setdefault(key, []).append((k, sizes))
    merged, removed = {}, 0
    for key in order:
        found = groups[key]
        if len(found) < 2:
            continue
        first = found[0][0]
        means = {name: sum(float(sizes.get(name, 0)) for _, sizes in found) / len(found) for name in ("ad", "as", "pd", "ps")}
        words = lines[first].split()
        merged[first] = (f"{words[0]} {' '.join(key[0])} ad={means['ad']:.6g} pd={means['pd']:.6g} as={means['as']:.6g} "
                         f"ps={means['ps']:.6g} w={key[1]} l={key[2]} m={len(found)}")
        for k, _ in found[1:]:
            merged[k] = None
        removed += len(found) - 1
    out = [merged.get(k, line) if k in merged else line for k, line in enumerate(lines)]
    return [line for line in out if line is not None], removed


# figures in ngspice logs

def _numbers(pairs, path):
    found = {}
    for name, value in pairs:
        try:
            found[name] = float(value)
        except ValueError:
            raise SpiceError(f"{path}: {name} = '{value}' is not a number")
    return found


def _require(found, names, path):
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"{path}: no {missing[0]}")
    return found


def echoed(log, path, names=()):
    """Figures of lines "figure NAME VALUE"; every named one must be there."""
    pairs = re.findall(r"(?m)^[ \t]*figure (\w+) (\S+)[ \t]*$", log)
    return _require(_numbers(pairs, path), names, path)


def printed(log, path, names):
    """The named figures of lines "NAME = VALUE", as print writes them; every one must be there."""
    pairs = [(name, value) for name, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+)\s*$", log) if name in names]
    return _require(_numbers(pairs, path), names, path)


def code_lines(log, path, codes, names=("vbulk", "supply")):
    """Named figures of every code from lines "code K: NAME VALUE UNIT, NAME VALUE UNIT"."""
    pattern = r"(?m)^code (\d+): " + ", ".join(rf"{name} (\S+) \S+" for name in names) + "$"
    found = {}
    for code, *values in re.findall(pattern, log):
        try:
            found[int(code)] = tuple(float(value) for value in values)
        except ValueError:
            raise SpiceError(f"{path}: code {code} has an unreadable line")
    if sorted(found) != list(range(codes)):
        raise SpiceError(f"{path}: {len(found)} of {codes} codes")
    return [found[code] for code in range(codes)]
