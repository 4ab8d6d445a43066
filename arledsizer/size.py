"""The sizing command: a case for each flavour, printed, and its folder of results: size.json,
size.rst, each chosen point's layout parameter file and the plots."""

import json
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import drive, kit, ladder, params, report, sweep, switch, tables
from .topology import ModelError

OUT = "build/size"
CONVENTION = ("A_V is the detector's input voltage over the voltage at the matched 50 Ohm port, for a lossless match "
              "onto R_in in parallel with the coil's loss Q / (2 pi f C_in); referred to the source's EMF it is half "
              "as large, 6 dB lower.")
MODEL_ERRORS = (ModelError, ladder.LadderError, tables.TableError, kit.KitError)
# finger counts drawn in the plot against W
WIDTH_POINTS = 12
PLOTS = ("objective", "width", "codes")


def check_request(case, flavours, stages, multiples, length):
    """Refuse what the sweep cannot run, naming the input."""
    case.check()
    if not flavours:
        raise kit.KitError("no flavour requested")
    for flavour in flavours:
        kit.check_flavour(flavour)
    low, high = stages
    if not (1 <= low <= high <= max(sweep.STAGES)):
        raise ModelError(f"stages = {low} to {high}: a range within 1 to {max(sweep.STAGES)}, the lower first")
    for value in multiples:
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"multiple = {value:g} must be a positive number")
    if length is not None:
        for flavour in flavours:
            if not any(kit.in_bins(flavour, length, finger) for finger in sweep.FINGER_WIDTHS):
                spans = kit.bins(flavour)
                raise kit.KitError(f"L = {length:g} um is outside every {flavour} model bin "
                                   f"(L {min(b[0] for b in spans):g} to {max(b[1] for b in spans):g} um)")
            grid = tables.GRID[flavour][0]
            if not any(abs(length - value) < 1e-9 for value in grid):
                raise tables.TableError(f"L = {length:g} um is not in the {flavour} tables "
                                        f"({', '.join(f'{value:g}' for value in grid)} um)")


# what a point is, as JSON and as text

def point_record(result, span=None):
    sizes, stack = result.sizes, sweep.ladder_of(result.ladder)
    tt = result.corner("tt").figures
    record = {
        "label": result.label, "feasible": result.feasible, "flavour": sizes.flavour, "stages": sizes.stages,
        "width_um": sizes.width, "fingers": sizes.fingers, "finger_um": sizes.width / sizes.fingers,
        "length_um": sizes.length, "cc_f": sizes.cc, "ch_f": sizes.ch, "cc_side_um": kit.mim_side(sizes.cc),
        "ch_side_um": kit.mim_side(sizes.ch),
        "ladder": {"devices": stack.devices, "width_um": stack.width, "length_um": stack.length,
                   "fingers": stack.fingers},
        "objective": result.objective, "av": tt["av"], "av_db": drive.decibels(tt["av"]), "ked_per_v": tt["ked"],
        "noise_v": tt["noise"], "peak_v": result.peak,
        "corners": {corner.corner: {"code": corner.code, "vbulk_v": corner.vbulk,
                                    **{key: float(value) for key, value in corner.figures.items()}}
                    for corner in result.corners},
        "rows": [{"name": row.name, "corner": row.corner, "value": row.value, "limit": row.limit, "bar": row.bar,
                  "sense": "at least" if row.lower else "at most", "held": row.held} for row in result.rows],
        "binding": {"name": result.binding.name, "corner": result.binding.corner, "slack": result.binding.slack},
    }
    if result.config is not None:
        record["multiples"] = {"cc": result.config.cc, "ch": result.config.ch}
    if span is not None:
        record["temperature_span_c"] = {corner: None if value is None else list(value) for corner, value in span.items()}
    return record


def answer_record(answer, span=None, params_file=None):
    status = "chosen" if answer.chosen is not None else "infeasible"
    record = {"flavour": answer.flavour, "status": status, "searched": answer.searched, "pruned": answer.pruned,
              "evaluated": answer.evaluated, "seconds": answer.seconds, "errors": answer.errors,
              "chosen": point_record(answer.chosen, span) if answer.chosen is not None else None,
              "best": point_record(answer.best) if answer.chosen is None and answer.best is not None else None,
              "undrawn": [{"label": result.label, "reason": reason} for result, reason in answer.undrawn],
              "params": str(params_file) if params_file else None}
    if answer.chosen is None:
        record["binding"] = binding_text(answer)
    return record


def binding_text(answer):
    """Why a flavour has no feasible point: the binding row of its best point, or the bandwidth."""
    if answer.undrawn:
        return f"the layout script draws none of its best feasible points: {answer.undrawn[0][1]}"
    if answer.best is not None:
        row = answer.best.binding
        unit, scale = sweep.ROW_UNITS[row.name]
        sense = "at least" if row.lower else "at most"
        return (f"{row.name} at {row.corner}: {scale * row.value:.4g} {unit} against {sense} {scale * row.bar:.4g} "
                f"with its margin ({scale * row.limit:.4g} without)").replace("  ", " ")
    if answer.reach:
        return (f"bandwidth: the widest point reaches {answer.reach[1]:.3g} Hz at the top code at ss "
                f"({answer.reach[0].label()})")
    if answer.ceiling:
        return f"bandwidth: the highest ceiling is {answer.ceiling[1]:.3g} Hz at ss ({answer.ceiling[0].label()})"
    return "no configuration could be evaluated: " + ("; ".join(answer.errors[:2]) or "none searched")


def text_table(header, rows):
    widths = [max(len(header[k]), *(len(row[k]) for row in rows)) for k in range(len(header))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(),
             "  ".join("-" * width for width in widths)]
    return lines + ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


ROW_HEADER = ("row", "corner", "predicted", "limit", "bar with margin", "result")


def flavour_lines(answer, span):
    result = answer.chosen or answer.best
    lines = [f"{answer.flavour}: " + ("chosen point" if answer.chosen is not None else
                                      f"no feasible point; binding: {binding_text(answer)}")]
    if answer.errors:
        lines.append(f"  {len(answer.errors)} of {answer.searched} configurations not evaluated, the first: "
                     f"{answer.errors[0]}")
    if result is None:
        lines.append(f"  {answer.searched} configurations searched; none evaluated at every corner")
        return lines
    if answer.chosen is None:
        lines.append("  best point:")
    lines += ["  " + line for line in text_table(("figure", "value"), sweep.point_cells(result, span))]
    lines.append("")
    lines += ["  " + line for line in text_table(ROW_HEADER, sweep.row_cells(result))]
    return lines


# plots

def objective_data(answer):
    """For each N with a point evaluated at every corner: the best objective of the feasible points
    and of every point."""
    found = {}
    for result in answer.results:
        best, feasible = found.get(result.sizes.stages, (-math.inf, -math.inf))
        found[result.sizes.stages] = (max(best, result.objective),
                                      max(feasible, result.objective) if result.feasible else feasible)
    return {n: found[n] for n in sorted(found)}


def width_data(context, result, count=WIDTH_POINTS):
    """R_in, C_in and A_V at tt, each at its own trimmed code, over the configuration's finger range."""
    config = result.config
    low, high = sweep.finger_range(context, config)
    counts = sorted({int(2 * round(value / 2)) for value in np.geomspace(low, high, count)} | {result.sizes.fingers})
    rows = []
    for fingers in counts:
        sizes = context.sizes(config, fingers)
        try:
            bench = sweep.Bench(context, sizes, config.ladder, "tt")
            code = bench.trim(context.case.bandwidth)
            prediction = bench.predict(code)
        except MODEL_ERRORS:
            # a width whose operating point leaves the tables is left out of the plot
            continue
        rows.append((sizes.width, prediction.rin, prediction.cin, prediction.av, code))
    return rows


def code_data(context, result):
    """The slower output's bandwidth at every code, at tt, ss and ff."""
    return {corner: [sweep.Bench(context, result.sizes, result.ladder, corner).bandwidth(code)
                     for code in range(ladder.CODES)] for corner in sweep.CORNERS}


def plot(folder, answer, context, limits, log, stages=(1, max(sweep.STAGES))):
    """The three plots of a flavour; a flavour with no point evaluated at every corner gets its note
    in place of the last two."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    result = answer.chosen or answer.best
    title = f"{answer.flavour}: " + ("chosen point" if answer.chosen is not None else "no feasible point, best point")
    paths = {kind: Path(folder) / f"{answer.flavour}_{kind}.png" for kind in PLOTS}

    figure, axes = pyplot.subplots(figsize=(5, 3.5))
    data = objective_data(answer)
    every = list(range(stages[0], stages[1] + 1))
    if data:
        found = list(data)
        axes.plot(found, [data[n][0] for n in found], "o", mfc="none", label="every point evaluated")
        feasible = [n for n in found if math.isfinite(data[n][1])]
        axes.plot(feasible, [data[n][1] for n in feasible], "o-", label="feasible")
        if answer.chosen is not None:
            axes.plot([answer.chosen.sizes.stages], [answer.chosen.objective], "*", ms=14, label="chosen")
    # an N dropped by its bandwidth ceiling or its R_in before any point was evaluated
    missing = [n for n in every if n not in data]
    if missing:
        axes.plot(missing, [0.0] * len(missing), "x", color="grey", label="none evaluated")
    axes.legend(fontsize=8)
    axes.set_xticks(every)
    axes.set_xlabel("N (stages a half)")
    axes.set_ylabel("objective")
    axes.set_title(answer.flavour, fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(paths["objective"], dpi=100)
    pyplot.close(figure)

    if result is None or result.config is None:
        for kind in ("width", "codes"):
            figure, axes = pyplot.subplots(figsize=(5, 3.5))
            axes.text(0.5, 0.5, f"{answer.flavour}: no point evaluated at every corner", ha="center",
                      transform=axes.transAxes)
            axes.set_axis_off()
            figure.savefig(paths[kind], dpi=100)
            pyplot.close(figure)
        return paths

    rows = width_data(context, result)
    widths = [row[0] for row in rows]
    figure, axes = pyplot.subplots(3, 1, figsize=(5, 7), sharex=True)
    for axis, values, label, limit in ((axes[0], [row[1] / 1e3 for row in rows], "R_in (kOhm)", limits.rin / 1e3),
                                       (axes[1], [drive.decibels(row[3]) for row in rows], "A_V (dB)", None),
                                       (axes[2], [row[2] * 1e12 for row in rows], "C_in (pF)", limits.cin * 1e12)):
        axis.plot(widths, values, "o-")
        if limit is not None:
            axis.axhline(limit, color="r", ls="--", lw=1, label="limit")
            axis.legend(fontsize=8)
        axis.axvline(result.sizes.width, color="k", ls=":", lw=1)
        axis.set_ylabel(label)
        axis.set_xscale("log")
        axis.grid(alpha=0.3)
    axes[0].set_yscale("log")
    axes[2].set_xlabel("W (um), tt at each width's trimmed code")
    axes[0].set_title(f"{title}, N = {result.sizes.stages}", fontsize=10)
    figure.tight_layout()
    figure.savefig(paths["width"], dpi=100)
    pyplot.close(figure)

    bandwidths = code_data(context, result)
    figure, axes = pyplot.subplots(figsize=(5, 3.5))
    for corner, values in bandwidths.items():
        line, = axes.plot(range(ladder.CODES), values, "o-", ms=3, label=corner)
        code = result.corner(corner).code
        axes.plot([code], [values[code]], "s", color=line.get_color(), ms=8, mfc="none")
    axes.axhline(context.case.bandwidth, color="r", ls="--", lw=1, label="target")
    axes.set_yscale("log")
    axes.set_xlabel("code (square: trimmed)")
    axes.set_ylabel("bandwidth (Hz)")
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(paths["codes"], dpi=100)
    pyplot.close(figure)
    log(f"size: {answer.flavour}: wrote {', '.join(path.name for path in paths.values())}")
    return paths


def run(command, case=sweep.Case(), flavours=kit.FLAVOURS, stages=(1, 8), multiples=sweep.MULTIPLES, length=None,
        jobs=1, tables_folder=tables.FOLDER, switch_table=switch.PATH, spec=sweep.SPEC, params_file=params.DRAWN,
        out=OUT, rst=None, log=print, stream=sys.stdout):
    """The sweep of every requested flavour, each chosen point drawn by the layout script, its
    temperature span and parameter file, the drawn block beside them, and the results folder.
    Returns the answers and the drawn block's result."""
    check_request(case, flavours, stages, multiples, length)
    commit = report.commit()
    started = time.monotonic()
    found = sweep.limits(spec)
    sweep.drawn_point(params_file)
    grid = tuple(range(stages[0], stages[1] + 1))
    context = sweep.Context(case, tables_folder, switch_table)
    pool = ProcessPoolExecutor(max_workers=jobs) if jobs > 1 else None
    try:
        answers = sweep.sweep(case, flavours, jobs, tables_folder, switch_table, spec, stages=grid,
                              multiples=tuple(multiples), length=length, log=log, context=context, pool=pool)
        folder = Path(out)
        folder.mkdir(parents=True, exist_ok=True)
        for answer in answers:
            sweep.choose(answer, lambda result: sweep.draw(result, folder / "layout" / answer.flavour, command,
                                                           commit))
        # the figures that the spans and the drawn block need, side by side
        _, _, config = sweep.drawn_point(params_file)
        keys = context.keys(config)
        for answer in answers:
            if answer.chosen is not None:
                keys += context.keys(answer.chosen.config, sweep.CORNERS, kit.TEMPERATURES)
        context.prepare(keys, pool)
    finally:
        if pool is not None:
            pool.shutdown()
    sections, records, spans, printed = [], {}, {}, []
    for answer in answers:
        for result, reason in answer.undrawn:
            log(f"size: {answer.flavour}: passed over {result.label}, objective {result.objective:.4g}, "
                f"which the layout script refuses: {reason}")
        path = None
        if answer.chosen is not None:
            spans[answer.flavour] = sweep.temperature_span(context, answer.chosen)
            path = folder / f"{answer.flavour}.tcl"
            path.write_text(sweep.parameter_text(answer.chosen, command, commit))
            log(f"size: {answer.flavour}: wrote {path}")
        records[answer.flavour] = answer_record(answer, spans.get(answer.flavour), path)
        plot(folder, answer, context, found, log, stages)
        sections += answer_sections(answer, spans.get(answer.flavour))
        printed += flavour_lines(answer, spans.get(answer.flavour)) + [""]
    # the drawn block beside the answers; a case that it cannot be evaluated at leaves the answers standing
    try:
        block, reason = sweep.drawn(context, params_file, spec), None
    except MODEL_ERRORS as problem:
        block, reason = None, str(problem)
        log(f"size: the drawn block is not evaluated at this case: {reason}")
    if block is not None:
        sections.append(("The drawn block, evaluated by the same code at its own trimmed codes.",
                         ("figure", "value"), sweep.point_cells(block)))
        sections.append((None, ROW_HEADER, sweep.row_cells(block)))
    sections.append(("Each row's margin: the sweep's own error on the drawn block against its trim and ladder "
                     "benches' nominal run on the judged netlist, or the model's against ngspice where that is "
                     "larger, plus the spread of the worst of 30 samples against the nominal run. A spread set by "
                     "the detector's devices grows as one over the root of their gate area below the drawn "
                     "block's.", sweep.MARGIN_HEADER, sweep.margin_cells()))
    if block is None:
        printed += [f"drawn block ({Path(params_file).name}): not evaluated at this case: {reason}", "", CONVENTION]
    else:
        printed += [f"drawn block ({Path(params_file).name}): objective {block.objective:.4g}, "
                    + ("holds every row" if block.feasible else
                       f"misses {block.binding.name} at {block.binding.corner}"), "", CONVENTION]
    seconds = time.monotonic() - started
    document = {"generator": "arledsizer.size", "command": command, "commit": commit, "seconds": seconds,
                "case": {"carrier_hz": case.carrier, "bandwidth_hz": case.bandwidth, "cload_f": case.cload,
                         "vdd_v": case.vdd, "coil_q": case.q, "power_dbm": case.power,
                         "temperature_c": case.temperature},
                "search": {"stages": list(stages), "multiples": list(multiples), "length_um": length},
                "convention": CONVENTION, "flavours": records,
                "drawn": point_record(block) if block is not None else {"not evaluated": reason}}
    (folder / "size.json").write_text(json.dumps(strict(document), indent=1, allow_nan=False) + "\n")
    report.write_rst(folder / "size.rst", "arledsizer.size", command, commit, sections)
    if rst:
        report.write_rst(rst, "arledsizer.size", command, commit, sections)
        log(f"size: wrote {rst}")
    print("\n".join(printed), file=stream, flush=True)
    log(f"size: wrote {folder}/size.json, size.rst and the plots ({seconds:.0f} s in all)")
    return answers, block


def answer_sections(answer, span):
    result = answer.chosen or answer.best
    if answer.chosen is not None:
        caption = (f"{answer.flavour}: the chosen point, {answer.searched} configurations searched, "
                   f"{answer.evaluated} points evaluated at every corner in {answer.seconds:.0f} s.")
    else:
        caption = f"{answer.flavour}: no point holds every row with its margin; binding: {binding_text(answer)}."
    if result is None:
        return [(caption, ("figure", "value"), [["searched", f"{answer.searched} configurations"]])]
    return [(caption, ("figure", "value"), sweep.point_cells(result, span)),
            (None, ROW_HEADER, sweep.row_cells(result))]


def strict(value):
    """A document that JSON holds: numpy numbers as floats, and a figure beyond the model's reach
    (an infinite bandwidth) as null."""
    if isinstance(value, dict):
        return {key: strict(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [strict(item) for item in value]
    if isinstance(value, (bool, str, type(None))):
        return value
    if isinstance(value, (int, np.integer)):
        return int(value)
    value = float(value)
    return value if math.isfinite(value) else None


def load(path):
    """A results file read back: {flavour: record}; a missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: results file not found")
    try:
        document = json.loads(path.read_text())
        return document["flavours"]
    except (json.JSONDecodeError, KeyError, TypeError) as problem:
        raise ModelError(f"{path}: not a results file ({problem})")


def jobs_default():
    return os.cpu_count() or 1
