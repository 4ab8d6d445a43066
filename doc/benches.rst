Benches
=======

The trim and ladder benches are plain ngspice decks under benches/ that signoff runs on the judged netlist of envdet (Magic's "rc" extraction with the well network, described in Well network) at tt, ss and ff with 30 mismatch samples each. A deck instantiates the cell by name and takes {vdd}, {carrier} and {cload} from signoff. Each run is one sample and uses one thread.

Trim bench
----------

``benches/trim.sp`` drives rf from an ideal source, which is ac ground at baseband as the transformer coil is, holds vcm and vss at 0 V and loads each output with {cload}. It drives code[3:0] from ideal sources at 0 V and {vdd}, and the block's own ladder sets vbulk. The code levels are set in one place for the trim and ladder benches. The bench puts nothing on vbulk, so the p-well floats at the carrier behind the ladder's gates as it does in use.

Both benches run with ngspice's gmin at 1e-15 S ([spice] options in signoff/envdet.toml). The default of 1 pS sits across each junction of every instance, and the judged netlist has one instance a finger, 216 in the detector. At 100 mV of forward bias that adds about 43 pA to the p-well load at ss, where the p-well itself draws about 13 pA (recorded at commit e429d2f), and the ladder's tap would sag under a current that no part draws.

The bench injects a 1 A ac current into outp and then into outn, and reads each output's impedance. The bandwidth of a code is the lower of the two outputs' -3 dB frequencies, where the impedance falls to 1/sqrt(2) of its value at the sweep's lowest frequency. The two halves are not symmetric: the injected junction current sets outp and outn at different levels, and outp is the slower output at every corner (28.8 Hz against 44.2 Hz at ss and 164 mV on the first drawn block, recorded at commit 904da80). A differential reading would have passed 33.3 Hz there while outp missed it.

The bench first sweeps code 15 in full, each output from 0.1 Hz to 3 kHz at 40 points a decade. No output of the drawn block is slower than about 15 Hz at any code and corner, where 0.1 Hz lies within 0.001 dB of dc, and none is faster than about 260 Hz. Where code 15 misses 33.3 Hz, the trimmed code is 15. Otherwise the bench bisects codes 0 to 14 for the lowest code that meets, which takes four codes and relies on the bandwidth rising with the code (the monotonic row guards that). A code of the bisection is tested by two points an output instead of a sweep: it meets when \|Z\| at 33.3 Hz is at least 1/sqrt(2) of \|Z\| at 1 mHz at both outputs, and outn is not read once outp misses. That decides the code exactly while \|Z\| falls with frequency, which the full sweep at code 15 shows. ngspice's ``ac lin 2`` returns only its first point, so the test runs ``ac lin 3`` and leaves the middle point unused. The trimmed code is then swept in full for its printed bandwidth. At the trimmed code the bench reads vbulk, the input admittance at {carrier} and the differential output noise.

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

The conversion bench is not written yet. It runs the trim search as above, with the bandwidth of a code taken as the lower of the two outputs, then a transient of the detector and the two single-branch references driven by one source. The references' vbulk pins must not be tied to the detector's vbulk, because each reference draws about the detector's p-well current and three such loads pull the ladder's tap about 35 mV down at ss instead of 20 mV. Each reference's vbulk is fed from the detector's vbulk through a unity-gain voltage-controlled source, so that the ladder carries the detector alone and every figure is taken at the detector's real bias.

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
