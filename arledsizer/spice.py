import shutil
import subprocess
from pathlib import Path

import numpy as np


FATAL = ("could not find a valid modelname", "singular matrix", "Timestep too small",
         "simulation(s) aborted", "no such vector")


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
