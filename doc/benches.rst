Benches
=======

Every bench is a plain ngspice deck under benches/ that signoff runs on the judged netlist of envdet (Magic's "rc" extraction with the well network, see the well network reference) at tt, ss and ff with 30 mismatch samples each. A deck instantiates the cell by name and takes {vdd}, {carrier} and {cload} from signoff. Each run is one sample and uses one thread.

Trim bench
----------

``benches/trim.sp`` drives rf from an ideal source, which is ac ground at baseband as the transformer coil is, holds vcm and vss at 0 V and loads each output with {cload}. Until the ladder is drawn, an ideal code source stepped in 16 codes of 12 mV from 0 to 180 mV stands for it. The source reaches vbulk through 1 H, which passes dc and is open at the carrier, and vbulk has 10 fF to ground for the ladder's output node, so the p-well floats at the carrier as it does in the block. The inductor resonates with the p-well junction at about 230 kHz, above the baseband sweep. ``--at held=1`` puts the source straight on vbulk, for comparison.

At each code that it visits, the bench injects a 1 A ac current into outp and then into outn, and reads each output's impedance from 1 mHz to 10 kHz. The bandwidth of a code is the lower of the two outputs' -3 dB frequencies, where the impedance falls to 1/sqrt(2) of its value at 1 mHz. The two halves are not symmetric: the injected junction current sets outp and outn at different levels, and outp is the slower output at every corner (28.8 Hz against 44.2 Hz at ss and 164 mV on the first drawn block). A differential reading would have passed 33.3 Hz there while outp missed it.

The bench first reads code 15. It then bisects for the lowest code whose bandwidth reaches 33.3 Hz, which takes four more codes and relies on the bandwidth rising with the code (the monotonic row guards that once the ladder exists). Where code 15 misses, the trimmed code is 15. At the trimmed code the bench reads the input admittance at {carrier} and the differential output noise from 0.1 Hz to 10 kHz.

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
   * - rin_kohm
     - 1/Re(Y_in) at {carrier} and the trimmed code
   * - cin_pf
     - Im(Y_in)/(2 pi {carrier}) at the trimmed code
   * - vnoise_uv
     - ngspice .noise of v(outp, outn), integrated from 0.1 Hz to 10 kHz

The deck's measurement lines are held against a hand calculation on ideal stand-in cells in tests/cases/ (tests/test_trim_bench.py): R_in, C_in, the bandwidth and the kT/C noise within 1 %, the lower output picked in either order, a bandwidth just under 33.3 Hz, and the bisection when every code meets, when none does and when the first code that meets is 7.

Conversion bench
----------------

The conversion bench is not written yet. It runs the trim search as above, with the bandwidth of a code taken as the lower of the two outputs, then a transient of the detector and the two single-branch references driven by one source. The references' vbulk pins must not be tied to the detector's vbulk, because each reference draws about the detector's p-well current and three such loads pull the ladder's tap about 35 mV down at ss instead of 20 mV. Each reference's vbulk is fed from the detector's vbulk through a unity-gain voltage-controlled source, so that the ladder carries the detector alone and every figure is taken at the detector's real bias.

Ladder bench
------------

The ladder bench is not written yet. It runs .op at every code and prints i_max_na, fwd_max_mv and step_min_mv.
