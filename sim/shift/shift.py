"""Rectified shift of the mean Vds of one chain finger of envdet, held off 0 V by an ideal current,
against the step of the kit's curvature at Vds = 0."""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from arledsizer import kit, report, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
WORK = Path("build/shift")
CARRIER = 109e3
CYCLE_POINTS = 200
CYCLES = 400
WINDOW = 10
BULKS = (0.0, 0.05, 0.1)
OFFSETS = (0.0, 1e-4, -1e-4, 5e-3, -5e-3)
DRIVES = (0.5e-3, 1e-3, 2e-3, 4e-3, 8e-3)
# the odd part is taken from these two rows
SMALL = 1e-4
# dc Vds must sit within 1 uV of its target, in the .op and at t = 0 of the transient
OFFSET_TOLERANCE = 1.0
# the bias current must lie within 1 % and g0 times 1 uV of the dc sweep's current at the target.
# The hold node sits up to 90 uV above ground at 100 mV of body bias, where the sweep has its source
# at 0 V, and the body effect and the drain junction move the current by up to 0.1 % there.
BIAS_SHARE = 0.01
# the last two ten-cycle means may differ by 2 % of the shift
SETTLING = 0.02
STEP_SPAN = 6e-3
STEP_SPACING = 1e-5
FIT_SPAN = 2e-3
# the two one-sided slopes at 0 V must agree within 0.5 %
SLOPE_TOLERANCE = 0.005
TIMEOUT = 900
FIGURES = ("converged", "bias", "operating", "origin", "shift", "drift", "across")


class ShiftError(Exception):
    """A run or a figure that cannot be used: the message names it."""


def label(vbulk, offset, drive):
    return f"b{vbulk * 1e3:g}_v{offset * 1e3:+g}_a{drive * 1e3:g}"


def shift_deck(vbulk, offset, drive):
    period = 1 / CARRIER
    stop = (CYCLES + 1) * period
    times = {"before": (CYCLES - 2 * WINDOW) * period, "last": (CYCLES - WINDOW) * period, "end": CYCLES * period}
    fields = {"library": kit.library(), "vbulk": f"{vbulk:g}", "peak": f"{drive:g}", "frequency": f"{CARRIER:g}",
              "target": f"{offset:g}", "step": f"{period / CYCLE_POINTS:.9g}", "stop": f"{stop:.9g}"}
    fields.update({name: f"{value:.9g}" for name, value in times.items()})
    return (HERE / "shift.sp").read_text().format(**fields)


def step_deck(vbulk):
    fields = {"library": kit.library(), "vbulk": f"{vbulk:g}", "low": f"{-STEP_SPAN:g}", "high": f"{STEP_SPAN:g}",
              "spacing": f"{STEP_SPACING:g}"}
    return (HERE / "step.sp").read_text().format(**fields)


def figures(log, path):
    """Every "figure NAME VALUE" line of a log; each of FIGURES must be there once, as a number."""
    found = {}
    for line in log.splitlines():
        if not line.lstrip().startswith("figure"):
            continue
        match = re.fullmatch(r"\s*figure (\w+) (\S+)\s*", line)
        if not match:
            raise ShiftError(f"{path}: unreadable line '{line.strip()}'")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ShiftError(f"{path}: {name} = '{text}' is not a number")
        if not math.isfinite(value):
            raise ShiftError(f"{path}: {name} = '{text}' is not finite")
        if name in found:
            raise ShiftError(f"{path}: {name} twice")
        found[name] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ShiftError(f"{path}: no {missing[0]}")
    return found


def judged(found, offset, path, sweep):
    """The shift (uV) and the Vds swing (mV) of a run whose operating point and settling hold;
    sweep is the dc sweep's (volts, current, g0) at the same vbulk."""
    target = offset * 1e6
    if found["converged"] != 1:
        raise ShiftError(f"{path}: dc Vds did not reach {target:g} uV in 20 steps")
    for name in ("operating", "origin"):
        if abs(found[name] - target) > OFFSET_TOLERANCE:
            raise ShiftError(f"{path}: {name} Vds {found[name]:g} uV, {target:g} uV wanted")
    volts, current, slope = sweep
    if not volts[0] <= offset <= volts[-1]:
        raise ShiftError(f"{path}: {target:g} uV lies outside the dc sweep")
    expected = np.interp(offset, volts, current)
    if abs(found["bias"] - expected) > BIAS_SHARE * abs(expected) + slope * OFFSET_TOLERANCE * 1e-6:
        raise ShiftError(f"{path}: bias {found['bias']:.6g} A where the dc sweep gives {expected:.6g} A")
    if abs(found["drift"]) > SETTLING * abs(found["shift"]):
        raise ShiftError(f"{path}: the last two windows differ by {found['drift']:g} uV on a shift of "
                         f"{found['shift']:g} uV")
    if found["across"] <= 0:
        raise ShiftError(f"{path}: Vds swing {found['across']:g} mV")
    return found["shift"], found["across"]


def transient(vbulk, offset, drive, sweep):
    folder = WORK / label(vbulk, offset, drive)
    log = spice.run(shift_deck(vbulk, offset, drive), folder, "shift", timeout=TIMEOUT)
    return judged(figures(log, folder / "shift.log"), offset, folder / "shift.log", sweep)


def curvature(volts, current):
    """g0 (S) below and above 0 V and g2 (S/V) below and above, from a cubic on either side."""
    volts, current = np.asarray(volts, dtype=float), np.asarray(current, dtype=float)
    if volts.shape != current.shape or not np.all(np.isfinite(current)):
        raise ShiftError("step: the sweep's voltages and currents do not match")
    sides = []
    for side in ((volts <= 0) & (volts >= -FIT_SPAN), (volts >= 0) & (volts <= FIT_SPAN)):
        if np.count_nonzero(side) < 8 or not np.any(volts[side] == 0):
            raise ShiftError("step: too few points on one side of 0 V")
        # fit in mV to keep the cubic well conditioned
        cubic = np.polyfit(volts[side] * 1e3, current[side], 3)
        sides.append((cubic[2] * 1e3, 2 * cubic[1] * 1e6))
    (slope_below, bend_below), (slope_above, bend_above) = sides
    if abs(slope_above - slope_below) > SLOPE_TOLERANCE * abs(slope_below):
        raise ShiftError(f"step: slope {slope_below:.4g} S below 0 V and {slope_above:.4g} S above")
    return slope_below, slope_above, bend_below, bend_above


def step(vbulk):
    """The dc sweep's voltages and the current into the gate and drain."""
    folder = WORK / f"step_b{vbulk * 1e3:g}"
    spice.run(step_deck(vbulk), folder, "step", timeout=TIMEOUT)
    plots = spice.read_raw(folder / "step.raw")
    if len(plots) != 1 or not {"v(v-sweep)", "i(vswing)"} <= set(plots[0][1]):
        raise ShiftError(f"{folder / 'step.raw'}: no sweep of i(vswing)")
    vectors = plots[0][1]
    return np.round(vectors["v(v-sweep)"].real, 9), -vectors["i(vswing)"].real


def exponent(drives, shifts):
    """The power of the drive that fits the shifts, least squares in logarithms."""
    shifts = np.asarray(shifts, dtype=float)
    if len(shifts) < 2 or len(shifts) != len(drives):
        raise ShiftError("exponent: fewer than two drives")
    if not (np.all(shifts > 0) or np.all(shifts < 0)):
        raise ShiftError(f"exponent: the shifts {', '.join(f'{s:g}' for s in shifts)} change sign")
    return float(np.polyfit(np.log(drives), np.log(np.abs(shifts)), 1)[0])


def odd_part(plus, minus):
    """Half the difference of the rows at +V0 and -V0."""
    return (plus - minus) / 2


def predicted_odd(slope, bend_below, bend_above, offset, across):
    """Odd part of the shift (V) to first order in V0: the step rectifies delta_g2 V0 A_ds / pi of
    mean current, which the slope g0 returns as a fall of the mean Vds."""
    return -(bend_above - bend_below) * offset * across / (math.pi * slope)


def predicted_second(slope, bend_below, bend_above, offset, across):
    """The same with the step's own share of the current at V0, which the shift is taken from:
    -delta_g2 (V0 A_ds / pi - V0 |V0| / 4) / g0."""
    return -(bend_above - bend_below) * (offset * across / math.pi - offset * abs(offset) / 4) / slope


def run_all(jobs, cases, work):
    """Each case's result, or the message of the first that failed."""
    def guarded(case):
        try:
            return work(*case), None
        except (ShiftError, spice.SpiceError) as error:
            return None, str(error)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        outcomes = list(pool.map(guarded, cases))
    failed = [message for _, message in outcomes if message]
    if failed:
        raise ShiftError(f"{len(failed)} of {len(cases)} runs failed, the first: {failed[0]}")
    return dict(zip(cases, (result for result, _ in outcomes)))


def tables(steps, shifts):
    """Header and rows of the shift, shift per V^2, curvature and odd-part tables."""
    drive_names = [f"{drive * 1e3:g} mV" for drive in DRIVES]
    results, squares, bends, odds = [], [], [], []
    for vbulk in BULKS:
        for offset in OFFSETS:
            row = [shifts[(vbulk, offset, drive)][0] for drive in DRIVES]
            lead = [f"{vbulk * 1e3:g}", f"{offset * 1e3:+g}" if offset else "0"]
            results.append(lead + [f"{value:.4g}" for value in row] + [f"{exponent(DRIVES, row):.3f}"])
            squares.append(lead + [f"{value * 1e-6 / drive ** 2:.4g}" for value, drive in zip(row, DRIVES)])

        slope_below, slope_above, bend_below, bend_above = steps[vbulk]
        slope = (slope_below + slope_above) / 2
        bends.append([f"{vbulk * 1e3:g}", f"{slope * 1e9:.5g}", f"{bend_below * 1e9:.4g}", f"{bend_above * 1e9:.4g}",
                      f"{bend_above / bend_below:.3f}"])

        for drive in DRIVES:
            plus, across_plus = shifts[(vbulk, SMALL, drive)]
            minus, across_minus = shifts[(vbulk, -SMALL, drive)]
            odd = odd_part(plus, minus)
            across = (across_plus + across_minus) / 2 * 1e-3
            expected = predicted_odd(slope, bend_below, bend_above, SMALL, across) * 1e6
            second = predicted_second(slope, bend_below, bend_above, SMALL, across) * 1e6
            odds.append([f"{vbulk * 1e3:g}", f"{drive * 1e3:g}", f"{odd:.4g}", f"{odd / (drive * 1e3):.4g}",
                         f"{across / drive:.4f}", f"{expected / (drive * 1e3):.4g}", f"{odd / expected:.3f}",
                         f"{second / (drive * 1e3):.4g}", f"{odd / second:.3f}"])
    return [
        ("results", ("vbulk (mV)", "dc Vds (mV)", *[f"shift at {name} (uV)" for name in drive_names], "exponent"),
         results),
        ("squares", ("vbulk (mV)", "dc Vds (mV)", *[f"per V² at {name} (/V)" for name in drive_names]), squares),
        ("step", ("vbulk (mV)", "g0 (nS)", "g2 below 0 V (nS/V)", "g2 above 0 V (nS/V)", "above / below"), bends),
        ("odd", ("vbulk (mV)", "drive (mV)", "odd part (uV)", "per mV (uV/mV)", "A_ds / drive",
                 "first order (uV/mV)", "transient / first order",
                 "with V0|V0| (uV/mV)", "transient / with V0|V0|"), odds),
    ]


def hand_check(steps, shifts, vbulk=0.05, drive=1e-3):
    """One prediction written out, for the page."""
    slope_below, slope_above, bend_below, bend_above = steps[vbulk]
    slope = (slope_below + slope_above) / 2
    across = (shifts[(vbulk, SMALL, drive)][1] + shifts[(vbulk, -SMALL, drive)][1]) / 2 * 1e-3
    expected = predicted_odd(slope, bend_below, bend_above, SMALL, across)
    return (f"At {vbulk * 1e3:g} mV of body bias and {drive * 1e3:g} mV of drive, delta_g2 = "
            f"{bend_above * 1e9:.4g} - {bend_below * 1e9:.4g} = {(bend_above - bend_below) * 1e9:.4g} nS/V, "
            f"V0 = {SMALL * 1e3:g} mV, A_ds = {across * 1e3:.4g} mV and g0 = {slope * 1e9:.4g} nS give "
            f"{(bend_above - bend_below) * 1e9:.4g} · {SMALL * 1e3:g} · {across * 1e3:.4g} / "
            f"(π · {slope * 1e9:.4g}) = {-expected * 1e6:.4g} uV, a fall of the mean Vds.")


PAGE = """\
Common shift of the chain
=========================

The detector's two outputs share a rectified shift, the common shift, which is not square law in the
drive. Its cause is reproduced here on one finger of the chain device (sky130_fd_pr__nfet_01v8_lvt,
W = 3 um, L = 0.5 um, nf = 1, ad = 0.87 um², pd = 6.58 um, as = 0.435 um², ps = 3.29 um, as extracted).
Its gate and drain are tied on a node driven from a sine source through 36.9 fF, a quarter of the
coupling MIM, and its source sits on a node held by 18.4 fF, a quarter of the hold MIM, with 1 GOhm
to ground for its dc level. The body is on vbulk. The kit is at tt and 27 C.

The p-well's junction current offsets every diode of the chain from Vds = 0, the upper ones below
and the lower ones above. The kit's BSIM4 cards swap source and drain at Vds = 0. The current and its
slope g0 are continuous there, but the second derivative g2 steps. An ideal current source across the
device sets its dc Vds to V0 by a secant search on the .op (at most 20 steps, to within 10 nV). The
run fails where the .op or the transient's first point lies more than 1 uV off V0, or where the bias
current differs from the dc sweep's current at V0 by more than 1 % and g0 times 1 uV. The hold node
sits up to 90 uV above ground at 100 mV of body bias, so the two differ by up to 0.1 % there. The transient runs at a
reduced carrier of 109 kHz, {points} points a cycle, for {cycles} cycles. The shift is the mean Vds of
the last ten cycles less its value at t = 0, and the mean of the ten cycles before them must lie
within 2 % of it.

Every run has reltol = 1e-7, abstol = 1e-18, vntol = 1e-11 and gmin = 1e-15 on one thread. At
reltol = 1e-5 the shift at 0.5 mV of drive read 0.2 uV (25 %) more negative at tt and 0 mV of body
bias, and the odd part a third smaller. At 1e-8 it agrees with 1e-7 within 0.1 nV. With 100 points
a cycle the shift read 1.3 % smaller than with 400 points, and with 200 points 0.3 % smaller.

Note that the kit sets ``.option scale=1u``, so the junction areas and perimeters are written in um²
and um without a suffix. A suffix of p or u would make them 1e-24 m² and 1e-12 m, and the drain
junction's current at 300 mV of forward bias would fall from 25 pA to nothing.

Curvature at Vds = 0
--------------------

The dc current into the gate and drain, with the source at 0 V, is swept from -6 to 6 mV in steps of
10 uV, and a cubic is fitted on either side of 0 V up to 2 mV. The two slopes must agree within
0.5 %, and their mean is g0.

{step}
Shift against the drive
-----------------------

The drive is the peak of the sine source. The exponent is the least-squares slope of the logarithm of
the shift against that of the drive over the five drives. A negative shift is a fall of the mean Vds.

{results}
{squares}
Part odd in the dc Vds
----------------------

The odd part is half the difference of the rows at +0.1 and -0.1 mV. Over a cycle
v = V0 + A_ds·cos θ, a current whose g2 steps by delta_g2 at 0 V rectifies, to first order in V0,
a mean current of delta_g2·V0·A_ds/π more than the smooth part gives. The device's slope returns it
as a change of the mean Vds

  dV = -delta_g2·V0·A_ds / (π·g0)

where A_ds is the Vds swing of the transient (half its peak to peak over the last ten cycles, the mean
of the two rows). {hand}

The shift is taken from the operating point, whose own current already holds the step's share
delta_g2·V0²/2 for V0 > 0 and none for V0 < 0. Its odd part, delta_g2·V0·|V0|/4, is subtracted in the
second prediction

  dV = -delta_g2·(V0·A_ds/π - V0·|V0|/4) / g0

which matters at the smallest drives. Neither holds the third derivative of the current, which adds
an odd part growing as A_ds².

{odd}
Not run
-------

Only tt at 27 C was run, on one finger with its body on an ideal source. The other corners, the
detector's own netlists and the p-well's junction current itself were not run here.
"""


def page(command, commit, steps, shifts):
    sections = {name: "\n".join(report.rst_table(header, rows)) for name, header, rows in tables(steps, shifts)}
    lines = [f".. generated by sim/shift/shift.py: {command} at commit {commit}", ""]
    text = PAGE.format(cycles=CYCLES, points=CYCLE_POINTS, hand=hand_check(steps, shifts), **sections)
    return "\n".join(lines) + text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--rst", help="write the results as a reStructuredText page")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        raise SystemExit("shift: --jobs must be at least 1")
    commit = report.commit()
    cases = [(vbulk, offset, drive) for vbulk in BULKS for offset in OFFSETS for drive in DRIVES]
    print(f"shift: {len(BULKS)} sweeps and {len(cases)} transients on {args.jobs} jobs", flush=True)
    try:
        sweeps = run_all(args.jobs, [(vbulk,) for vbulk in BULKS], step)
        steps, held = {}, {}
        for vbulk in BULKS:
            volts, current = sweeps[(vbulk,)]
            steps[vbulk] = curvature(volts, current)
            held[vbulk] = (volts, current, (steps[vbulk][0] + steps[vbulk][1]) / 2)
        shifts = run_all(args.jobs, cases, lambda vbulk, offset, drive: transient(vbulk, offset, drive, held[vbulk]))
        sections = tables(steps, shifts)
        text = page("python sim/shift/shift.py " + " ".join(sys.argv[1:] if argv is None else argv), commit,
                    steps, shifts)
    except (ShiftError, spice.SpiceError) as error:
        raise SystemExit(f"shift: {error}")

    for name, header, rows in sections:
        print("\n".join(report.rst_table(header, rows)))
    if args.rst:
        Path(args.rst).write_text(text)
        print(f"shift: wrote {args.rst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
