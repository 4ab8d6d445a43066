Layout
======

envdet is drawn in Magic by ``layout/envdet.tcl``, which reads its sizes from ``layout/envdet_params.tcl`` and sources ``layout/ladder.tcl`` for the bulk ladder. ``make layout`` runs both through ``layout/batch.tcl`` and writes build/gds/envdet.gds with the .mag views beside it, and build/gds/envdet_ref_up.gds and envdet_ref_down.gds for the single-branch references. Magic reads on after a script error, so the batch script ends the run with status 1 on any error that the scripts do not refuse themselves.

.. list-table:: Parameter file
   :header-rows: 1
   :widths: 30 70

   * - parameter
     - meaning
   * - ``flavour``
     - kit device of the chain, with a generator in the kit
   * - ``stages``
     - N, from 1 to 8
   * - ``w``, ``l``, ``fingers``
     - width, length (um) and finger count of a chain device
   * - ``cc_w``, ``cc_l``, ``ch_w``, ``ch_l``
     - sides of Cc and Ch in cap_mim_m3_1 (um)
   * - ``stage(NAME)``
     - sizes of one stage of its own, for example ``set stage(up2) {w 200}``
   * - ``ref(up)``, ``ref(down)``
     - sizes of the single-branch references, each list overriding the detector's sizes for every stage of its half; a file without them draws no references
   * - ``ladder_devices``
     - devices of the ladder's stack, from 16 to 64
   * - ``ladder_w``, ``ladder_l``, ``ladder_fingers``
     - width, length (um) and finger count of a stack device

Detector
--------

Every stage is its own cell (envdet_up1 to envdet_upN and envdet_dn1 to envdet_dnN), so that one stage can be given sizes of its own. A stage holds two devices from the kit's generator, each with shared source and drain diffusions and its own p-well guard ring on vbulk. The stages stand in one row inside one deep n-well, whose n-well ring is tied to vdd. The capacitors are placed above the row, with the bottom plate on rf for Cc and on vss for Ch. The MiM generator puts a bottom-plate via3 on the right of each capacitor, so every top-plate route leaves on the left or from below. A p-tap strip below the ring ties the substrate to vss.

Single-branch references
------------------------

envdet_ref_up and envdet_ref_down are the cells of the gain_ratio row: the upper half and the lower half of envdet, each alone, with its devices widened by a factor and its capacitors' sides by the square root of that factor, so that its C_in at the carrier equals the detector's. The same script draws them after envdet's stages, from the same stage procedure, as stage cells of their own (envdet_up1_ref to envdet_upN_ref and envdet_dn1_ref to envdet_dnN_ref) in a row inside a deep n-well of their own with the same n-well ring, p-well rail and substrate tap. A reference has no ladder. Its ports are rf, out, vcm, vbulk, vdd and vss, where out lies at the far end of the row from vcm and vdd only biases the deep n-well, so the schematic leaves it unconnected.

The factors are 2.017 for the upper half (24.2 um in 8 fingers, 11.98 um and 8.41 um capacitors) and 2.41 for the lower half (28.92 um in 8 fingers, 13.095 um and 9.19 um capacitors). At tt on the nominal sample of the judged netlists they read C_in ratios of 1.0006 and 1.0006, where the factors 1.944 and 2.057 of the first drawn block read 0.969 and 0.878. The lower half needs the larger factor because its C_in for each unit of the factor is about 14 % below the upper half's (``signoff sim signoff/envdet.toml conversion --corner tt --samples 0 --at carrier=109meg`` at commit 11de875 with each file's sizes).

Bulk ladder
-----------

The ladder is the cell envdet_ladder, placed below the tap strip. Each stack device (envdet_rung) is an nfet_01v8_lvt with its gates and drain on an upper metal2 band and its source on a lower one. Its guard ring is tied to the source, so it sits in a p-well island of its own. The islands stand in columns that run down and up in turn inside one deep n-well, whose n-well fills the gaps and is tied to vdd.

Above the stack, a row holds the 15 multiplexers (envdet_mux) in tree order and the four code inverters (envdet_inv), with the code lines on metal2 between the nfets and the pfets. The taps t[0] to t[15] rise from the stack on metal4, the multiplexer pins drop on metal2, and a channel of metal3 tracks joins them. vbulk runs up on metal3 to the detector's vbulk rail and vdd on metal2 to the detector's n-well ring, and the row's vss rail is strapped to the tap strip. A ladder wider than the stages, as under the one-stage detector, brings vdd along the ring's lower edge to its corner on metal2 and vbulk along the rail's level to its end on metal3. The multiplexer and inverter sizes are fixed to those of the schematic.

The last line of the layout log gives the length of the stage row and the ladder's size. At the drawn sizes ``make layout`` at commit 830cb0e reports 159.12 um of stages and a ladder of 157.2 um x 63.2 um, with 34 devices in 7 columns of 5 and 8 metal3 tracks.

Refused input
-------------

The script refuses the inputs below with exit status 2 and one line that names the input, which ``make layout`` prints from build/gds/magic.log.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - input
     - refused when
   * - parameter file
     - it is missing, it is not valid Tcl, or it does not set one of the parameters above
   * - ``flavour``
     - the kit has no generator or no model bins for it
   * - ``stages``
     - it is not a whole number from 1 to 8
   * - ``stage(NAME)``
     - it names no stage, is not a list of names and values, or sets something that is not a size
   * - a size
     - it is not a positive number
   * - ``fingers``
     - it is odd, because both outer strips of a device are its cathode, or outside 1 to 200
   * - finger width of a chain device
     - W/fingers at L lies outside every model bin of the flavour, or outside the 1 to 40 um that the strap pattern takes
   * - ``cc_w``, ``cc_l``, ``ch_w``, ``ch_l``
     - a side lies outside the 2 to 30 um of cap_mim_m3_1, or ``ch_w`` leaves no room for the top-plate route
   * - ``ladder_devices``
     - it is not a whole number from 16 to 64 (the multiplexer tree reads t[0] to t[15])
   * - ``ladder_fingers``
     - it is odd, because both outer strips are sources tied to the guard ring, or outside 2 to 200
   * - finger width of a stack device
     - ladder_w/ladder_fingers at ladder_l lies outside every nfet_01v8_lvt bin, or outside 1 to 40 um

The stack has as many columns as fit under the detector, and each tap leaves its device's cathode band on metal4 at least 1 um from the other taps of its column and 0.75 um from the column's metal2 link, whose spacing a tap's via stack would break in a single column. Under a narrow detector many taps share a column, and the script then stops with ``ladder: no room for the tap t[k] on the stack``. A ladder of 20 devices of 60 um in 12 fingers under a one-stage detector stops at t[8]. That case is a listed miss of the sizing tool in the pending list, because the sizing sweep must propose only ladders that can be drawn, and tests/test_layout_params.py holds it as an expected failure beside the refusals at the edges of their ranges.

Schematic
---------

The schematic is written from the same parameter file as the layout. ``arledsizer write PARAMS`` (``arledsizer.writer``) writes the xschem views from the kit's symbols, and each starts with a comment that names the generator and the command.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - view
     - contents
   * - ``envdet.sch``
     - N stages a half from vcm, upper ones to outp and lower ones to outn, each with its sizes from the file (a ``stage()`` entry overrides one stage), and the ladder on vbulk
   * - ``envdet_stage_up.sch``, ``envdet_stage_dn.sch``
     - two diode-connected devices of the file's flavour (``nfet3_<flavour>`` with its body on vbulk), Cc from the middle node to rf and Ch from the output to vss, both cap_mim_m3_1
   * - ``envdet_ladder.sch``
     - the stack of ``ladder_devices`` nfet_01v8_lvt diodes, each with its body on its source, and the tap tree of ``envdet_mux`` cells with the code inverters ``envdet_inv``
   * - ``envdet_ref_up.sch``, ``envdet_ref_down.sch``
     - N stages of one half from vcm to out at the ``ref()`` sizes, with no ladder, written only when the file sets them
   * - ``tb_envdet.sch``
     - the trim bench of signoff/envdet.toml around envdet: its supplies, code sources, rf source, output current sources and loads, the kit's corner (tt) and a code block with the letter's case, signoff's simulator options and the trim bench's analyses, its sourced scripts written in

The multiplexer and inverter cells and every symbol are drawn, since no size of theirs is a parameter. The writer refuses what the layout script refuses (an unknown flavour, a stage that does not exist, an odd finger count, a size outside every model bin, fewer than 16 ladder devices) and a missing or garbled parameter file, with status 2.

``make netlist`` writes the views of layout/envdet_params.tcl to build/xschem/ with the drawn cells beside them and netlists envdet with xschem to build/netlist/envdet.spice, which LVS compares with the extraction, and each reference beside it (build/netlist/envdet_ref_up.spice and envdet_ref_down.spice). The committed xschem/ views are the writer's output for the same file (``make views``). Signoff's rebuilt check compares them with the build's, and tests/test_writer.py compares them with the writer's output. The testbench netlists and runs in plain ngspice, and at tt on the drawn block it prints the trim bench's seven figures, equal to those of benches/trim.sp on the same netlist (tests/test_writer.py).
