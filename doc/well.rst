Well network
============

The detector's devices sit in one p-well inside a deep n-well. At the carrier the bodies are not ground: every channel, source and drain couples to the p-well, the p-well couples to the deep n-well through its junction, and both wells are resistive sheets held only at their rings. Magic's extraction puts every finger's body straight on vbulk and has no p-well to deep n-well junction, so ``arledsizer.well`` adds that network to it. The result, ``build/well/envdet.spice``, is the netlist that signoff judges (``extracted`` of envdet in signoff/envdet.toml), and ``make well`` builds it from the GDS on every build.

Network
-------

Each drawn device gets one body node, and its fingers' bodies move onto it. The p-well is split into one column per device, halfway between the guard rings.

.. list-table::
   :header-rows: 1

   * - element
     - nodes
     - value
   * - Rpw
     - body to vbulk
     - lateral p-well resistance from the diffusion to the guard ring
   * - Cpw
     - body to the device's deep n-well node
     - junction of the p-well inside the guard ring (area only)
   * - Cpt
     - vbulk to the device's deep n-well node
     - junction of the rest of the device's column, with its share of the p-well edge
   * - Rdnw
     - deep n-well node to vdd
     - the device's share of the deep n-well's lateral resistance to its n-well ring

Rpw is the power-weighted resistance of the ring's interior, held at its edge, with the body current entering uniformly over the diffusion. It comes from the double sine series of Poisson's equation and takes the source anywhere in the sheet. Rdnw is the same figure for the whole deep n-well under the p-well, shared among the columns in proportion to their area, so that the elements in parallel give the whole sheet. The sheets are 4400 ohm per square for the p-well and 2200 ohm per square for the deep n-well, the figures of the kit's Magic extraction rules.

The junction is the depletion capacitance of the kit's p-well to deep n-well diode, cj·A·(1 + V/pb)^-mj + cjsw·P·(1 + V/php)^-mjsw, with the model's mj, pb, mjsw and php and its cj and cjsw. signoff reads only plain numbers in an extracted netlist, so one value serves every corner. The network takes the largest: the ss corner's cj (21 % above tt) and 0.18 V of reverse bias, the least that any corner and code gives (0.36 V supply against the top code's 180 mV). A larger junction holds the p-well harder, which raises both the loss and C_in, so the value errs towards failing. As ``arledsizer.well`` reads it from the GDS at commit 830cb0e, the drawn p-well is 160.7 um x 7.86 um (1263 um² and 337 um of edge), and the Cpw and Cpt elements that the network command prints add up to 677 fF.

A lumped element per device is enough here. Every device has its own guard ring, so its body current has one short path to a tap, and the whole deep n-well under the p-well strip (the twelve Rdnw in parallel) is 8.7 ohm, small beside the 184.5 ohm of p-well per device. A device drawn without its own ring would need its p-well split between taps, and a square well, whose deep n-well loss the design review puts ten times higher, would need its deep n-well split too.

The geometry comes from the GDS (the stage cells, each device's guard ring, diffusion and gates, and the p-well as the deep n-well less the n-well ring) or from the layout parameter file, by the same arithmetic that the layout script uses. The second serves the sizing tool. Both give the same network within 5 % element by element (tests/test_well.py, five parameter sets), and for the drawn block at commit 830cb0e ``network --gds`` and ``network --params`` print the same figures.

.. list-table:: Network of the drawn block, per device (``python -m arledsizer.well network --gds build/gds/envdet.gds`` at commit 830cb0e)
   :header-rows: 1

   * - fingers
     - Rpw
     - Cpw
     - Cpt (inner column)
     - Rdnw (inner column)
   * - 18 of 5 um
     - 184.5 ohm
     - 32.17 fF
     - 23.14 fF
     - 105.3 ohm

The two outer columns have more p-well edge and area, so their Cpt is 29.81 fF and their Rdnw 99.33 ohm.

One body node a finger makes transients about 15 times slower (Design review, finding 14), which is why the fingers of a device share one. The shared node also spreads the body current evenly over the diffusion, as the drawn device does, whereas Magic hands two fingers of each device a second half of a shared diffusion (as = 1.45 um² against 0.725 um²), so that per finger those two carry more body current through resistors of equal value. ``python -m arledsizer.well insert --per-finger`` writes the per-finger netlist for comparison. The two were compared on the 60 um block only (Design review, Earlier states), and not on the drawn block.

Ladder islands
--------------

Each device of the bulk ladder's stack sits in a p-well island of its own with its body on its source, inside one deep n-well on vdd (Bulk ladder). The network adds one capacitor ``Cisl_k`` an island, from island k's net (vss for k = 0, x_ladder_t[k] above it) to vdd, with the same junction formula at ss and the island's least reverse bias, which is its unloaded tap at the ss supply, 0.36·(34 - k)/34 V. The islands come from the GDS as the deep n-well pieces less the n-well outside the detector's p-well, ordered as layout/ladder.tcl places the stack (columns from the left, down and up in turn), or from the ladder's sizes in the parameter file, each (fingers·(L + 0.29) + 1.67) um by (W/fingers + 1.79) um. Both give 34 islands of 140.1 um² and 54.84 um of edge on the drawn block, and 77.2 to 89.2 fF, 2.81 pF in all. A layout whose columns break that order, a netlist that lacks a tap net or has a tap with no island, and a judged netlist without every ``Cisl_k`` are refused. ``--no-islands`` serves a netlist without the ladder.

The islands' reverse current is not in the judged netlist. signoff refuses the kit's pw2dn diode without rs there, because the schematic has no such device, and a resistor, because it joins the taps to vdd. The current is about 51 fA in all at 27 °C, and ``arledsizer.islands`` gives it to the ladder model from the kit's saturation currents.

Commands
--------

.. list-table::
   :header-rows: 1

   * - command
     - what it does
   * - ``make well``
     - runs ``signoff extract`` and writes the judged netlist
   * - ``python -m arledsizer.well network --gds GDS`` or ``--params FILE``
     - prints the network
   * - ``python -m arledsizer.well insert EXTRACTED --gds GDS --out FILE``
     - adds the network; ``--per-finger`` gives every finger its own body node
   * - ``python -m arledsizer.well check JUDGED --gds GDS``
     - fails when a drawn device has no body resistor or an nfet's body is off the network

Refused input (a netlist with no nfet, a garbled device line, a device on nets that no drawn device has, a finger count or size that differs from the drawing, a GDS without one of the layers dnwell, nwell, diff, tap or poly, a missing or garbled parameter file) ends with exit status 2 and one line that names the input. The build stops when the check fails.

Judged netlist
--------------

The judged netlist is Magic's "rc" extraction, which carries the resistance of every wire, poly and diffusion, with the well network inserted. Magic gives every finger's body a node of its own in a resistive p-well of its own, 3,450 resistors between pieces of vbulk in the extraction of the drawn block (``make well`` at commit 830cb0e). The network replaces that, so the insertion joins vbulk's pieces into one node and drops the resistors and capacitors between them. The metal resistance of the vbulk rail goes with them. That is small while the p-well floats, because the body currents then return through the junction next to each device rather than along the rail to the vbulk pin.

The insertion also joins the pieces of every ladder net into one node and merges the fingers of each stack device into one instance (Bulk ladder, Judged netlist). The netlist reading and editing behind both steps lives in ``arledsizer.spice``.

The p-well floats at the carrier
--------------------------------

The ladder's output node has about 10 fF, or 150 kOhm at 109 MHz, far above the junction's reactance, and the block has no decoupling capacitor on vbulk. The p-well therefore floats at the carrier, and the trim bench keeps it so: it puts nothing on vbulk and lets the block's own ladder feed it through its gates (Benches, Trim bench). A held p-well would turn every body resistance into input loss. That was measured on the 60 um block (Design review, Earlier states), and the drawn block was not run with vbulk held at the carrier.

Kit junction diode
------------------

``make -C sim/pw2dn typical`` instances sky130_fd_pr__model__parasitic__diode_pw2dn alone at 901 um² and 245 um of edge, with 0.236 V reverse. The figures below were recorded at commit 4ebec2b.

.. list-table::
   :header-rows: 1

   * - figure
     - ngspice
     - from the model's parameters
   * - capacitance at 109 MHz
     - 391.392 fF
     - 391.392 fF
   * - diode current at 0.5 V forward
     - 5.80374e-7 A
     - 5.80374e-7 A
   * - current through the anode source, 0.236 V reverse and 0.5 V forward
     - 0 A
     - equal and opposite to the cathode's

The capacitance and the diode's own current agree, but the anode carries no current at all. ``make -C sim/pw2dn cause`` runs the same deck on a copy of the model without rs, and the currents then balance. The model's rs of 900e-12 is divided by the instance area (901), which leaves a series resistance of about 1e-12 ohm whose current is lost to rounding. The fault is in the kit's model as ngspice reads it, not in signoff, so the network uses the capacitance from the same parameters and no diode.

Checks
------

.. list-table::
   :header-rows: 1

   * - check
     - compared with
     - tolerance
     - test
   * - Rpw of one drawn device
     - an ngspice resistor mesh of its p-well with the current entering over the diffusion (at commit 830cb0e the series gives 184.5 ohm and the mesh 184.5 ohm; off centre 296.5 and 296.8 ohm)
     - 10 %
     - tests/test_well_mesh.py
   * - junction capacitance
     - the hand figure at 901 um², 245 um and 0.236 V reverse, tt (391.4 fF)
     - 5 %
     - tests/test_well.py
   * - insertion
     - R_in of the judged netlist with vbulk held against 1/(G0 + Σ ω²C_b²R_b), with each device's body current from a run of Magic's netlist with its body on a sense source
     - 20 %
     - tests/test_well_rin.py
   * - GDS against parameter file
     - every element of the network
     - 5 %
     - tests/test_well.py
   * - judged netlist
     - one body resistor a drawn device, every nfet body on the network
     - exact
     - ``make well``; tests/test_well.py
