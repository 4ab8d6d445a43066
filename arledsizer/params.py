"""The layout parameter file, read as the layout script reads it."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DRAWN = ROOT / "layout" / "envdet_params.tcl"
DETECTOR_KEYS = ("flavour", "stages", "w", "l", "fingers", "cc_w", "cc_l", "ch_w", "ch_l")
LADDER_KEYS = ("ladder_devices", "ladder_w", "ladder_l", "ladder_fingers")
WHOLE = ("ladder_devices", "ladder_fingers")
# what a stage() entry may set
SIZE_KEYS = ("w", "l", "fingers", "cc_w", "cc_l", "ch_w", "ch_l")
# single-branch references, by the half that each repeats
HALVES = ("up", "down")


class ParamsError(Exception):
    """A missing or garbled parameter file: the message names it."""


def source(path, names):
    """Lines "name value" of the named variables and of every stage() entry, as tclsh reads the file."""
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"{path}: parameter file not found")
    script = ("array set stage {}\narray set ref {}\n"
              "if {[catch {source $env(ENVDET_PARAMS)} problem]} {puts stderr $problem; exit 3}\n"
              f"foreach name {{{' '.join(names)}}} {{\n"
              "  if {![info exists $name]} {puts stderr \"does not set $name\"; exit 3}\n"
              "  puts \"$name [set $name]\"\n"
              "}\n"
              "foreach name [array names stage] {puts \"stage($name) $stage($name)\"}\n"
              "foreach name [array names ref] {puts \"ref($name) $ref($name)\"}\n")
    try:
        result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=30,
                                env={**os.environ, "ENVDET_PARAMS": str(path.resolve())})
    except FileNotFoundError:
        raise ParamsError(f"{path}: tclsh is needed to read the parameter file")
    if result.returncode:
        raise ParamsError(f"{path}: {result.stderr.strip().splitlines()[-1] if result.stderr.strip() else 'unreadable'}")
    return result.stdout.splitlines()


def read(path, names):
    """The named values as numbers (flavour as text), and the stage() entries as {stage: {size: text}}."""
    values, entries = {}, {"stage": {}, "ref": {}}
    for line in source(path, names):
        key, _, value = line.partition(" ")
        array = key.partition("(")[0]
        if array in entries and key.endswith(")"):
            words = value.split()
            if len(words) % 2:
                raise ParamsError(f"{path}: {key} must be a list of names and values")
            entries[array][key[len(array) + 1:-1]] = dict(zip(words[::2], words[1::2]))
        else:
            values[key] = value.strip()
    numbers = {}
    for key in names:
        if key == "flavour":
            numbers[key] = values[key]
            continue
        try:
            numbers[key] = int(values[key]) if key in WHOLE else float(values[key])
        except ValueError:
            kind = "whole number" if key in WHOLE else "number"
            raise ParamsError(f"{path}: {key} = '{values[key]}' is not a {kind}")
    numbers.update(entries)
    return numbers


def detector(path=DRAWN):
    """Sizes of the detector: flavour, stages, w, l, fingers, cc_w, cc_l, ch_w, ch_l and stage."""
    return read(path, DETECTOR_KEYS)


def stage_names(stages):
    """The stages as the layout script names them, from the top of the upper half down."""
    count = int(stages)
    return [f"up{k}" for k in range(count, 0, -1)] + [f"dn{k}" for k in range(1, count + 1)]


def stage_sizes(found, path="sizes"):
    """{stage: {w, l, fingers, cc_w, cc_l, ch_w, ch_l}} of a detector's sizes, each stage() entry
    applied to its own stage."""
    names = stage_names(found["stages"])
    for name in found["stage"]:
        if name not in names:
            raise ParamsError(f"{path}: stage({name}) names no stage; the stages are {', '.join(names)}")
    return {name: overridden(found, found["stage"].get(name, {}), f"{path}: stage({name})") for name in names}


def overridden(found, entry, where):
    size = {key: found[key] for key in SIZE_KEYS}
    for key, value in entry.items():
        if key not in size:
            raise ParamsError(f"{where} sets {key}, which is not a size")
        try:
            size[key] = float(value)
        except ValueError:
            raise ParamsError(f"{where} sets {key} = '{value}', which is not a number")
    return size


def reference_sizes(found, path="sizes"):
    """{half: size} of the single-branch references that the file sets (ref(up), ref(down)), each
    ref() entry applied to the detector's sizes."""
    entries = found.get("ref", {})
    for half in entries:
        if half not in HALVES:
            raise ParamsError(f"{path}: ref({half}) names no reference; the references are {' and '.join(HALVES)}")
    return {half: overridden(found, entries[half], f"{path}: ref({half})") for half in HALVES if half in entries}


def ladder(path=DRAWN):
    """ladder_devices, ladder_w, ladder_l and ladder_fingers."""
    found = read(path, LADDER_KEYS)
    del found["stage"], found["ref"]
    return found


def text(detector, ladder, header=()):
    """A parameter file in the form of layout/envdet_params.tcl: detector holds flavour, stages, w, l,
    fingers, cc_w, cc_l, ch_w and ch_l, ladder holds ladder_devices, ladder_w, ladder_l and
    ladder_fingers; header lines become comments."""
    lines = [f"# {line}" if line else "#" for line in header]
    if lines:
        lines.append("")
    for key in DETECTOR_KEYS:
        if key not in detector:
            raise ParamsError(f"the detector has no {key}")
        value = detector[key]
        lines.append(f"set {key} {value if key == 'flavour' else format_number(value, key)}")
    lines += ["", "array set stage {}", ""]
    for key in LADDER_KEYS:
        if key not in ladder:
            raise ParamsError(f"the ladder has no {key}")
        lines.append(f"set {key} {format_number(ladder[key], key)}")
    return "\n".join(lines) + "\n"


def format_number(value, key):
    if key in WHOLE or key in ("stages", "fingers"):
        if float(value) != int(value):
            raise ParamsError(f"{key} = {value} is not a whole number")
        return str(int(value))
    return f"{float(value):g}"
