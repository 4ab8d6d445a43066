Benches
=======

The trim and ladder benches are plain ngspice decks under benches/ that signoff runs on the judged netlist of envdet (Magic's "rc" extraction with the well network, described in Well network) at tt, ss and ff with 30 mismatch samples each. A deck instantiates the cell by name and takes {vdd}, {carrier} and {cload} from signoff. Each run is one sample and uses one thread.

Trim bench
----------

``benches/trim.sp`` drives rf from an ideal source, which is ac ground at baseband as the transformer coil is, holds vcm and vss at 0 V and loads each output with {cload}. It drives code[3:0] from ideal sources at 0 V and {vdd}, and the block's own ladder sets vbulk. The code levels are set in one place for the trim and ladder benches. The bench puts nothing on vbulk, so the p-well floats at the carrier behind the ladder's gates as it does in use.

Both benches run with ngspice's gmin at 1e-15 S ([spice] options in signoff/envdet.toml). The default of 1 pS sits across each junction of every instance, and the judged netlist has one instance a finger, 216 in the detector. At 100 mV of forward bias that adds about 43 pA to the p-well load at ss, where the p-well itself draws about 13 pA (recorded at commit e429d2f), and the ladder's tap would sag under a current that no part draws.

At each code that it visits, the bench injects a 1 A ac current into outp and then into outn, and reads each output's impedance from 0.1 Hz to 3 kHz at 40 points a decade. The bandwidth of a code is the lower of the two outputs' -3 dB frequencies, where the impedance falls to 1/sqrt(2) of its value at 0.1 Hz. No output of the drawn block is slower than about 15 Hz at any code and corner, where 0.1 Hz lies within 0.001 dB of dc, and none is faster than about 260 Hz. Before the ladder was drawn the sweep ran from 1 mHz to 10 kHz. At ss on the judged netlist both sweeps give 38.186 Hz at code 15 and the same trimmed code, and the shorter one saves about a quarter of a run (recorded at commit 763d84d). The two halves are not symmetric: the injected junction current sets outp and outn at different levels, and outp is the slower output at every corner (28.8 Hz against 44.2 Hz at ss and 164 mV on the first drawn block, recorded at commit 904da80). A differential reading would have passed 33.3 Hz there while outp missed it.

The bench first reads code 15. It then bisects for the lowest code whose bandwidth reaches 33.3 Hz, which takes four more codes and relies on the bandwidth rising with the code (the monotonic row guards that). Where code 15 misses, the trimmed code is 15. At the trimmed code the bench reads vbulk, the input admittance at {carrier} and the differential output noise from 0.1 Hz to 10 kHz.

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
     - ngspice .noise of v(outp, outn), integrated from 0.1 Hz to 10 kHz

The deck's measurement lines are held against a hand calculation on ideal stand-in cells in tests/cases/ (tests/test_trim_bench.py). Each stand-in has an ideal ladder of 12 mV a code. The tests cover R_in, C_in, the bandwidth and the kT/C noise within 1 %, the lower output picked in either order, a bandwidth just under 33.3 Hz, and the bisection when every code meets, when none does and when the first code that meets is 7, with its vbulk of 84 mV.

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

Prediction check decks
----------------------

benches/check.sp and benches/check_transient.sp are the templates of the prediction check, which ``arledsizer.check`` fills in for every point with its netlist, corner, supply and feed of vbulk. check.sp runs the operating point, the input admittance at the carrier, Z_out of each output and .noise. check_transient.sp drives the carrier at a thousandth of its frequency to read k_ED from the rectified outputs. signoff does not run them, and the Detector model reference describes the check and its tolerances.
