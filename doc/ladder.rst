Bulk ladder
===========

The ladder sets vbulk, the forward bias of the detector's p-well, from a 4-bit code. It is a stack of 34 diode-connected nfet_01v8_lvt devices from vss to vdd, each with its body on its own source in a p-well of its own, so that no device sags by body effect and the taps divide vdd evenly. Code c selects tap t[c], c devices above vss, through a tree of lvt transmission gates: eight 2:1 multiplexers on code[0], four on code[1], two on code[2] and one on code[3]. Four standard-Vt inverters make the complements of the code bits. The schematic is xschem/envdet_ladder.sch with the cells envdet_mux and envdet_inv.

.. list-table::
   :header-rows: 1

   * - part
     - devices
     - size
   * - stack
     - 34 x nfet_01v8_lvt, drain and gate on the upper tap, body on the source
     - ``ladder_w``, ``ladder_fingers`` and ``ladder_l`` of layout/envdet_params.tcl
   * - transmission gate
     - nfet_01v8_lvt (body vss) and pfet_01v8_lvt (body vdd)
     - W = 2 um, L = 1 um; W = 1 um, L = 0.35 um
   * - code inverter
     - pfet_01v8 and nfet_01v8
     - W = 0.42 um, L = 1 um each

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - code[3:0]
     - input
     - ladder code at vdd levels, static; code 0 puts vbulk on vss and code 15 on tap 15 of 34
   * - vbulk
     - output
     - the selected tap, for test; the block has no capacitor on it, so the p-well floats at the carrier

Operation
---------

Unloaded, tap c sits at c/34 of vdd: 159, 176 and 194 mV for code 15 at ss (0.36 V), tt (0.40 V) and ff (0.44 V). The forward-biased p-well draws its junction current from the selected tap, and that current returns through the upper part of the stack, so the tap sags by the load times the tap's Thevenin resistance. The stack carries 14 pA at ss, 31 pA at tt and 71 pA at ff, so its Thevenin resistance at tap 15 is about 6 GOhm at ss and 1.3 GOhm at ff, and the sag is large: code 15 gives about 96 mV at ss and 139 mV at ff on the schematic netlist. Because the p-well's current grows about tenfold a 100 mV, the sag limits itself, and the loaded ladder behaves as a source of a few tens of picoamperes whose voltage the p-well clamps.

The gates pass 0 to 140 mV with their gates at vdd, so only the nfet conducts. Its on resistance is about 65 MOhm at ss and 100 mV (four in series, 0.26 GOhm), small against the stack. An off gate leaks from the unselected subtree into vbulk. With gates of L = 0.15 um the leakage at ff made code 8 read 3 mV under code 7. At L = 1 um the off leakage is about 0.65 pA/um against 1.1 pA/um, and every step is positive.

The inverters are standard-Vt devices of L = 1 um, which leak under 0.6 pA together at ff. At 0.36 V their pfets are deep in weak inversion, so they switch slowly, which a static code allows.

Each p-well island forms a junction with the deep n-well on vdd, reverse biased by vdd less its tap's voltage. Each of the 34 islands is 20.63 by 6.79 um (140.1 um² and 54.84 um of edge), about 80 fF at the reverse bias of its tap. Neither the schematic nor Magic's extraction holds these junctions, so ``make well`` adds one capacitor an island from its tap net to vdd, at ss and the tap's unloaded reverse bias at 0.36 V, as the detector's network takes its own junction at its largest (Well network). The islands' reverse current is about 51 fA in all at 27 °C, under 0.1 % of the stack current at any corner, and about 15 pA at 70 °C. signoff refuses a diode or a resistor in the judged netlist that the schematic lacks, so the benches leave that current out, and the ladder model adds it at every tap from the kit's pw2dn saturation currents (``arledsizer.islands``). An island's current returns through the stack below its tap, so about (34 - k)/34 of island k's current reaches the supply.

The figures of this section were recorded at commit e429d2f, except those of the islands, which ``python -m arledsizer.well network --gds build/gds/envdet.gds`` and ``arledsizer.islands.tap_currents`` gave at commit 3232d88 (50.5 fA at tt, 50.1 fA at ss and 50.9 fA at ff at 27 °C, 15.1 pA at tt and 70 °C).

Sizing with the detector
------------------------

The ladder and the detector were sized together, because the ladder cannot hold the bias that the first drawn block needed. That block (N = 3, W = 60 um, Cc = Ch = 11 um) trimmed at code 14 of the ideal 12 mV codes at ss, about 168 mV, and a ladder that divides vdd cannot give more than 0.36 V x 15/34 = 159 mV at ss before its sag while it keeps code 15 under 200 mV at ff. A stack stiff enough to hold 150 mV at ss under the p-well load needs about 800 um a device (27,000 um of stack), several times the detector's area.

The detector was therefore made faster at ss, so that it needs less forward bias: W from 60 to 90 um (18 fingers of 5 um) and Cc = Ch from 11 to 9 um sides (about 250 to 170 fF). On the judged netlist the model then gives 33.3 Hz at ss from about 85 mV, and the p-well draws about 10 pA there. R_in falls with the wider devices and C_in rises, both well inside their rows (README, Results). The smaller capacitors lower k_ED, a stretch row that the review expects to miss at any size.

The stack was then sized with the ladder model on the drawn detector (``make -C sim/ladder sweep``, schematic load, gmin 1e-15 S as in the benches, recorded at commit e429d2f):

.. list-table::
   :header-rows: 1

   * - devices
     - W (um)
     - stack W (um)
     - ss code 15 (mV)
     - ss Thevenin (GOhm)
     - ss bandwidth (Hz)
     - ff code 15 (mV)
     - ff current (pA)
   * - 34
     - 40
     - 1360
     - 71.4
     - 18.3
     - 32.6
     - 114.0
     - 33
   * - 34
     - 80
     - 2720
     - 87.1
     - 9.2
     - 37.5
     - 130.4
     - 62
   * - 34
     - 120
     - 4080
     - 96.1
     - 6.2
     - 40.6
     - 139.4
     - 90
   * - 34
     - 200
     - 6800
     - 106.4
     - 3.9
     - 44.7
     - 150.1
     - 144
   * - 34
     - 400
     - 13600
     - 118.2
     - 2.2
     - 49.9
     - 162.8
     - 273
   * - 30
     - 120
     - 3600
     - 106.6
     - 5.4
     - 44.6
     - 152.6
     - 114

The current is far below 1 nA at every size, so area, not the current row, binds the ladder. 34 devices keep code 15 under 200 mV at ff without its load (194 mV), which a stack of 30 would not (220 mV). W = 120 um gives the bandwidth at ss with about 16 % to spare on the judged netlist's model (38.8 Hz at code 15) for about a third of the block's area; each doubling of W buys about 10 mV at ss.

Model
-----

``arledsizer.ladder`` predicts vbulk and the supply current at every code and corner. Each stack device is the table's unit of nfet_01v8_lvt at the ladder's L and finger width with its body on its source, times the finger count (tests/test_ladder.py holds one device against the kit within 3 %). The detector's p-well current against vbulk comes from the detector model's operating point with vbulk held, at the corner's supply. For each code the model solves the stack with that load drawn from the selected tap and each island's reverse current entering at its own tap, and the four gates in series between the tap and vbulk. The gates' on conductance and the inverters' supply current come from a switch table (data/tables/switch.npz, built by ``python -m arledsizer.switch`` as part of ``make tables``) over channel voltage and supply at every corner and temperature. The bandwidth at each code then comes from the detector model with vbulk fed through the ladder's Thevenin resistance at that code, and the trimmed code is the lowest code whose bandwidth reaches 33.3 Hz, or 15 where none does.

At the carrier the ladder's output is not its Thevenin resistance. The stack's own capacitance holds the selected tap, and the path to it is four on gates in series, each with its channel capacitance, and the node between two gates also carries the junctions of an off gate and the tree's wiring (7 to 11 fF a net on the drawn block). Each gate's admittance is tens of kOhm of reactance against several hundred kOhm of channel at tt and code 0, so vbulk sees mostly the first gate's channel into a grounded node: about 2.3 uS at tt and code 0, where the Thevenin resistance of 1.8 MOhm gives 0.56 uS. The model therefore feeds vbulk at the carrier through the ladder's output admittance (``ladder.feed``), which it builds from the switch table's capacitance matrix of an on gate, the off gate's capacitance at one end and the tree's wiring from the judged netlist. BSIM4's charges at Vds = 0 are far from symmetric: at tt and 100 mV an on gate presents 6.9 fF at its higher end and 3.0 fF at its lower end (the switch table of commit 3232d88). The p-well's current makes the tap's end of every gate the higher one, so the switch table holds the matrix with one end a microvolt above the other, and the model orients each gate by the sign of the p-well's load. The gates' diffusions are drawn as the layout draws them, because their junctions give about 40 % of the ladder's capacitance at vbulk at code 15.

``python -m arledsizer ladder`` prints the code table, the trimmed code and the ladder rows a corner. On a judged netlist it carries that netlist's wiring capacitance, wire resistance and supply pieces, as the prediction check does, with one instance a finger and ngspice's gmin at 1e-15 S as in the benches. ``--check`` runs the ladder and trim benches and benches/admittance.sp, which reads R_in and C_in at every code, on the judged netlist at each corner with the nominal devices and compares:

.. list-table::
   :header-rows: 1

   * - figure
     - tolerance
   * - vbulk at each code, worst code
     - 5 mV
   * - supply current at each code, worst code
     - 20 %
   * - trimmed code
     - one code
   * - bandwidth at code 15
     - 15 %
   * - R_in at the bench's trimmed code and at code 15
     - 15 %
   * - C_in at the bench's trimmed code
     - 10 %
   * - output noise at the bench's trimmed code, the integral of 4kT·Re(Z)
     - 10 %

``make ladder`` runs it on all three corners and writes doc/ladder_check.rst.

At commit 3232d88 every comparison holds at every corner. The model's R_in reads 1.075 (tt), 1.035 (ss) and 1.071 (ff) times ngspice's at the bench's trimmed code, and 1.042, 1.035 and 1.047 times at code 15. Before the model carried the ladder's output admittance and the supplies' pieces, it read 1.30, 1.12 and 1.48 times at the trimmed code (doc/ladder_check.rst at commit f9e7216), and 1.13, 1.12 and 1.19 times at code 15 (the model of commit 964f4a5 against an .ac at the carrier of the judged netlist of that commit at code 15). At code 15 and tt that model fed vbulk with 0.35 nS at the carrier, the inverse of the Thevenin resistance, where ngspice's ladder gives 93 nS (sim/feed's script run on that commit). The trimmed code at ss is 12 on the bench and 11 in the model, because the island junctions lower the bench's bandwidth at ss by about 0.6 Hz and the model's ladder has no capacitance at its taps. The noise at the trimmed code agrees within 0.1 %, because the outputs' noise is close to kT/C of the outputs at every corner.

``make -C sim/feed typical`` (``corners`` for all three) compares the ladder's output admittance at codes 7 and 15 with ngspice's, read as the change in vbulk's admittance when the ladder's last two gates are taken off vbulk, and the model's R_in of the floating p-well with those gates off. At tt it gives:

.. list-table:: ``make -C sim/feed corners`` at commit 84a568f
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - feed at code 7, real part, model over ngspice
     - 1.041
     - 0.952
     - 1.075
   * - feed at code 15, real part, model over ngspice
     - 0.961
     - 0.712
     - 1.031
   * - feed at code 15, imaginary part, model over ngspice
     - 1.013
     - 1.117
     - 1.119
   * - held R_in at 100 mV, model over ngspice
     - 1.018
     - 1.014
     - 1.025
   * - floating R_in at 100 mV with the gates off, model over ngspice
     - 1.042
     - 1.035
     - 1.051

The feed at code 15 at ss is 24 nS in ngspice, so the model's 17 nS moves R_in by under 0.1 %. The floating p-well multiplies the held R_in's error by about two, which is most of what is left of the ladder check's R_in error. At code 0 vbulk sits within microvolts of the tap and no current orients the gates, so the feed depends on which end of each gate ngspice takes as its drain, and sim/feed does not compare code 0.

Judged netlist
--------------

Magic's "rc" extraction meshes each p-well island of the stack and every ladder wire, about 40,000 resistors and capacitors, and each stack finger is its own instance. ``make well`` joins the pieces of every ladder net into one node and merges the fingers of each stack device that then share their four nets into one instance of m fingers, with the mean junction areas. The ladder's nets carry picoamperes at dc and are not on the carrier's path, so this changes no figure that the benches print by more than 0.03 %: the trim bench at ss read 38.18 Hz, code 11, 1190.9 kOhm and 0.52558 pF on the full extraction and 38.19 Hz, code 11, 1190.9 kOhm and 0.52557 pF on the joined one. On the joined netlist a trim run at ss took about 16 core-seconds and a ladder run about 6 (``signoff sim``, 30 samples on 8 cores), where a trim run on the full extraction took about 250 s with five runs side by side. These comparisons were recorded at commit 763d84d. The whole ``signoff run signoff/envdet.toml -j 3`` at commit d90c195 took 34 min 24 s and 70.8 min of CPU, both faults included.

Fault
-----

The ladder-bit fault (tests/faults/ladder_bit.patch) ties the ladder's code[3] input to vss inside the block, in the schematic and in the layout, and leaves the code[3] pin unconnected. No code then reaches above tap 7. At ss the top code then reads 27.4 to 27.7 Hz against the 33.3 Hz of the bandwidth row, so signoff's faults check catches it (``signoff run signoff/envdet.toml --only faults``, recorded at commit 763d84d). Code 7 gives about three quarters of code 15's bandwidth at ss here, where the design review had estimated half.
