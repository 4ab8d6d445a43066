Benches
=======

The trim, ladder and conversion benches are plain ngspice decks under benches/ that signoff runs on the judged netlists (Magic's "rc" extraction with the well network, described in Well network) at tt, ss and ff with 30 mismatch samples each. The trim and ladder benches hold envdet alone, and the conversion bench holds envdet and its two single-branch references. A deck instantiates the cells by name and takes {vdd}, {carrier} and {cload} from signoff. Each run is one sample and uses one thread.

Trim bench
----------

``benches/trim.sp`` drives rf from an ideal source, which is ac ground at baseband as the transformer coil is, holds vcm and vss at 0 V and loads each output with {cload}. It drives code[3:0] from ideal sources at 0 V and {vdd}, and the block's own ladder sets vbulk. The code levels are set in one place for the trim and ladder benches. The bench puts nothing on vbulk, so the p-well floats at the carrier behind the ladder's gates as it does in use.

Both benches run with ngspice's gmin at 1e-15 S ([spice] options in signoff/envdet.toml). The default of 1 pS sits across each junction of every instance, and the judged netlist has one instance a finger, 216 in the detector of the first drawn block. At 100 mV of forward bias that adds about 43 pA to the p-well load at ss, where the p-well itself draws about 13 pA (recorded at commit e429d2f), and the ladder's tap would sag under a current that no part draws.

The bench injects a 1 A ac current into outp and then into outn, and reads each output's impedance. The bandwidth of a code is the lower of the two outputs' -3 dB frequencies, where the impedance falls to 1/sqrt(2) of its value at the sweep's lowest frequency. The two halves are not symmetric: the injected junction current sets outp and outn at different levels, and outp is the slower output at every corner (28.8 Hz against 44.2 Hz at ss and 164 mV on the first drawn block, recorded at commit 904da80). A differential reading would have passed 33.3 Hz there while outp missed it.

The search is benches/search.ctl, which the conversion bench runs in the same way. The bench first sweeps code 15 in full, each output from 0.1 Hz to 3 kHz at 40 points a decade. No output of the drawn block is slower than about 15 Hz at any code and corner, where 0.1 Hz lies within 0.001 dB of dc, and none is faster than about 260 Hz. Where code 15 misses 33.3 Hz, the trimmed code is 15. Otherwise the bench bisects codes 0 to 14 for the lowest code that meets, which takes four codes and relies on the bandwidth rising with the code (the monotonic row guards that). A code of the bisection is tested by two points an output instead of a sweep: it meets when \|Z\| at 33.3 Hz is at least 1/sqrt(2) of \|Z\| at 1 mHz at both outputs, and outn is not read once outp misses. That decides the code exactly while \|Z\| falls with frequency, which the full sweep at code 15 shows. ngspice's ``ac lin 2`` returns only its first point, so the test runs ``ac lin 3`` and leaves the middle point unused. The trimmed code is then swept in full for its printed bandwidth. At the trimmed code the bench reads vbulk, the input admittance at {carrier} and the differential output noise.

The noise is the integral of 4kT·Re(Z_diff) from 0.1 Hz to 10 kHz at the circuit's temperature, where Z_diff is the differential output impedance from a 1 A ac current into outp and out of outn (benches/noise.ctl, shared with the prediction check). It is the thermal noise of the block's resistive parts, which sit within millivolts of equilibrium. ngspice's .noise is not used, because the kit's nfet cards (version 4.5) make BSIM4 floor Ids/Vdseff at 1 nS a finger in its channel noise and so read 0.04 to 0.17 of 4kT·Re(Z) in equilibrium (``make -C sim/noise corners``, Detector model). The integral runs on 20 points a decade with trapezoids, which reads an RC within 0.2 %. The noise figure is left unprinted, and the row fails, when the sweep did not make a new plot or did not run from 0.1 Hz to 10 kHz, because ngspice sweeps a default band on a bad ac line and an aborted sweep keeps the points that it reached.

The bench runs under ``.options klu``, which ngspice refuses for .noise and which takes about a third off a run. At ss on the judged netlist the bench before these changes (.noise and a full sweep at every code of the bisection) and after them gave the same code in all 30 samples, and bw_max_hz, bw_trim_hz, vbulk_trim_mv, rin_kohm and cin_pf within 0.021 %. Five pairs of runs (``taskset -c 2,3 signoff sim signoff/envdet.toml trim --corner ss -j 1``, 30 samples, one run at a time) took 376.6 to 421.9 s before and 175.4 to 211.5 s after, 0.480 of the time on average and 0.421 to 0.534 pair by pair. The old bench's vnoise_uv read 26.9 to 27.6 uV at ss and the new one 108.2 to 108.3 uV. The old bench is that of commit 964f4a5, the new one that of commit 3232d88 before its noise block moved to benches/noise.ctl, both on the judged netlist before the ladder's island junctions (Well network, Ladder islands).

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - bw_max_hz
     - bandwidth at code 15, the lower of the two outputs
   * - code
     - trimmed code
   * - bw_trim_hz
     - bandwidth at the trimmed code
   * - vbulk_trim_mv
     - vbulk over vcm at the trimmed code
   * - rin_kohm
     - 1/Re(Y_in) at {carrier} and the trimmed code
   * - cin_pf
     - Im(Y_in)/(2 pi {carrier}) at the trimmed code
   * - vnoise_uv
     - square root of the integral of 4kT·Re(Z_diff) from 0.1 Hz to 10 kHz

The deck's measurement lines are held against a hand calculation on ideal stand-in cells in tests/cases/ (tests/test_trim_bench.py). Each stand-in has an ideal ladder of 12 mV a code. The tests cover R_in, C_in, the bandwidth and the kT/C noise within 1 % (also at 85 °C and with resistances that .noise would take as noiseless), the lower output picked in either order, a bandwidth just under 33.3 Hz, and the bisection when every code meets, when none does and when the first code that meets is 7, with its vbulk of 84 mV. The search picks the code that a full sweep of every code would pick on every stand-in, picks code 11 over code 10 when they lie at 33.35 and 33.25 Hz on either output, and sweeps in full only twice. A reversed differential drive reads the same noise, and a sweep that fails, stops at 5 kHz or runs another band leaves vnoise_uv unprinted.

Conversion bench
----------------

``benches/conversion.sp`` measures what the pseudo-balun buys: the differential conversion gain of envdet against the larger gain of two single-branch references of the same input capacitance. envdet_ref_up is the upper half of envdet and envdet_ref_down the lower half, each with its devices widened by a factor and its capacitor sides by the square root of that factor (Layout, Single-branch references). One ideal source drives the three blocks through a 0 V sense source each. Every output carries {cload}, which the deck sets to the letter's 0.4 pF because the rows give only {carrier}. The detector's ladder sets vbulk, and each reference's vbulk follows it through a unity-gain voltage-controlled source and a stand-in for the ladder's tap (300 MOhm with 10 fF to ground, as in the prediction check), so that the ladder carries the detector's p-well alone and each reference's p-well floats at the carrier. The stand-in drops each reference's vbulk by its own p-well current, which the bench prints as up_lag_mv and down_lag_mv.

The bench first runs the trim search of benches/search.ctl and sets the code that it finds, so the code is the trim bench's for the same sample. It then tightens ngspice's tolerances to abstol 1e-16 A and vntol 1 nV, because the rectified currents are femtoamperes, and reltol to 1e-5 above code 0 and 1e-4 at code 0. A cycle's carrier current through a diode is about a nanoampere, so reltol decides how well each step's Newton solution keeps the rectified part. Above code 0 the forward-biased p-well offsets every diode from Vds = 0, and 1e-4 read the references' gains up to 6 % high at ss, where 1e-5, 1e-6 and 1e-7 agree within 1 % on the references alone. At code 0, 1e-4 and 1e-5 agree on every gain within 0.3 % at tt and ff, and 1e-5 would cost those runs about a third more. Tighter settings find other operating points on the judged netlist: 5e-6 sends the transient's outputs millivolts off, and 1e-5 with abstol 1e-18 read the outputs' dc resistance at 3.4 GOhm where 8.3 GOhm is read at ss (Design review, row 38). At that code the bench reads the operating point, C_in of each block from an .ac at {carrier} through its sense source, and each output's dc resistance (\|Z\| at 1 mHz) and capacitance (at 1 Hz).

The carrier is then driven at {carrier}/1000 with the peak that the sign-off configuration sets in conversion_peak (signoff/envdet.toml, [spice] init): -80.5 dBm at the matched 50 Ohm port through the block's A_V at tt in the port convention with Q = 60. ``arledsizer drive --rin 10119k --cin 0.06222p`` gives A_V = 157.2 and 4.694 mV from the trim bench's R_in and C_in at tt on the nominal sample. The level is fixed, because the common shift of the outputs grows about linearly with the drive and the differential as its square, so the ratio rises with the drive (Design review, rows 18 and 22).

The transient takes the Norton form. Each output keeps its load and is tied through 100 MOhm to a 100 pF hold, which leaves it free at the carrier and holds its dc level. The holds' resistors are 1e15 Ohm for the search, the operating point and both .ac runs, because on an output of 3 to 8 GOhm they would pull every code's bandwidth under 33.3 Hz. An output's open-circuit change is its dc resistance times the current into the hold and into its own capacitance, plus its own change, where the current is the hold's slope between ten-cycle windows times the hold and the output's capacitance. The output itself is not read, because its carrier swing is about a hundred times its rise and a window that does not hold whole cycles keeps a share of it. The windows hold whole cycles, stop a cycle short of the run's shorter last step, and lie at four, five and six sixths of the run. ngspice's meas keeps seven digits, a nanovolt of an operating point of a millivolt, so the bench subtracts each node's value at t = 0 before it reads a window. That also takes the operating point at t = 0 from every figure. A run whose change at the end differs by more than 0.5 % from the one a sixth earlier prints an error and leaves its conversion figures unprinted, and the rows fail.

The run lasts 4 ms at 10 points a cycle of the reduced carrier, the coarsest step that passes the halving test. The checks of doc/conversion_check.rst hold the step against its half, which moves no output by more than 0.42 %, and the Norton form against the full transient, whose ratio lies 0.58 % (tt), 0.29 % (ss) and 0.49 % (ff) above the Norton form's against the 0.3 % that the plan sets (Design review, row 43). ``norton=0`` frees the outputs for a full transient, whose change is the last window's, extrapolated geometrically from the three. ``drive_scale``, ``points``, ``settle``, ``reduction`` and ``reltol_at_zero`` serve those checks and are left at their defaults in sign-off.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - code, vbulk_mv
     - the trimmed code, and vbulk over vcm there
   * - up_lag_mv, down_lag_mv
     - each reference's vbulk less the detector's, at the operating point
   * - cin_dut_pf, cin_up_pf, cin_down_pf
     - Im(Y_in)/(2 pi {carrier}) of each block
   * - cin_ratio_up, cin_ratio_down
     - each reference's C_in over the detector's
   * - peak_mv
     - the carrier's peak at rf
   * - outp_gain, outn_gain
     - each branch's gain, the change of outp and the fall of outn over the square of the peak
   * - up_gain, down_gain
     - the same for envdet_ref_up's rise and envdet_ref_down's fall
   * - common_uv
     - the mean change of outp and outn, the common shift
   * - ked_per_v
     - k_ED, the differential change over the square of the peak
   * - gain_ratio
     - ked_per_v over the larger of up_gain and down_gain

The measurement lines are held against a hand calculation on ideal stand-in cells in tests/cases/ (tests/test_conversion_bench.py): square-law cells with known gains, also on an output of 2.5 GOhm and 1 pF and at twice the drive, the ratio divided by the larger reference in either order, C_in ratios of unequal cells in either order, ratios of 1.79 and 1.81 read on their sides of 1.8, the conversion bench's code against the trim bench's on a cell that first meets at code 7, a missing reference and a missing drive level, which fail, and outputs that do not settle, drift 0.61 % or ramp, which leave the figures unprinted. The full transient's geometric limit reads 3 % high on an output of 2.5 GOhm and 1.4 pF, a listed miss of the test file (norton=0 serves only the check outside sign-off).

Ladder bench
------------

``benches/ladder.sp`` holds vcm, vss and rf at 0 V and steps code[3:0] from 0 to 15 at the supply's levels, with an .op at each code. The detector's p-well loads the ladder as it does in use. Each code prints one line with vbulk and the current drawn from vdd, which is the ladder's stack, its gates and inverters, the p-well current that the ladder delivers and the leakage of the detector's deep n-well.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - i_max_na
     - highest current from vdd over the 16 codes
   * - fwd_max_mv
     - highest vbulk over vcm over the 16 codes
   * - step_min_mv
     - smallest rise of vbulk from one code to the next

The measurement lines are held against ideal stand-in cells in tests/cases/ (tests/test_ladder_bench.py): an ideal ladder of 12 mV and 10 pA a code against the hand figures, the highest current and a falling step found with the order reversed, 200.1 mV and 1.001 nA read past their limits, and a missing cell, which fails.

Admittance bench
----------------

``benches/admittance.sp`` is the ladder check's own deck, which signoff does not run. It steps code[3:0] from 0 to 15 as the ladder bench does and prints R_in and C_in at {carrier} at every code, with the p-well fed by the ladder (Bulk ladder, Model).

Prediction check decks
----------------------

benches/check.sp and benches/check_transient.sp are the templates of the prediction check, which ``arledsizer.check`` fills in for every point with its netlist, corner, supply and feed of vbulk. check.sp runs the operating point, the input admittance at the carrier, Z_out of each output, the noise integral of benches/noise.ctl and .noise. check_transient.sp drives the carrier at a thousandth of its frequency to read k_ED from the rectified outputs. signoff does not run them, and the Detector model reference describes the check and its tolerances.
