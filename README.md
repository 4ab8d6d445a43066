# arledsizer

arledsizer sizes passive pseudo-balun Dickson envelope detectors on SKY130 and proves the result on a drawn block, `envdet`. The detector is the one of the letter "A 6.1-nW Wake-Up Receiver Achieving -80.5-dBm Sensitivity Via a Passive Pseudo-Balun Envelope Detector" (Section II-A). It is a rectifier of 2N stages of diode-connected nMOS whose middle node is held at vcm, so that the upper half rectifies upward into outp and the lower half downward into outn. Each stage has a coupling capacitor Cc from rf to its middle node and a hold capacitor Ch from its output to vss. The devices sit in one deep n-well, and their shared p-well (vbulk) is forward biased to set the output bandwidth. The block is sized for a 109 MHz carrier, a 33.3 Hz output bandwidth, a 0.4 pF load on each output and a 0.4 V supply.

The drawn block is N = 3 with nfet_01v8_lvt at L = 0.35 um, W = 90 um in 18 fingers of 5 um, and Cc = Ch = 9 um x 9 um cap_mim_m3_1 (about 170 fF). It started from the lvt point of the design review (W = 50 um, capacitors of about 250 fF), was widened to 60 um for the bandwidth at ss with an ideal bulk source, and was then sized again with its ladder (doc/ladder.rst). A ladder that divides vdd gives at most about 160 mV at ss before its load pulls it down, while the 60 um block needed about 168 mV there, so the detector was made faster at ss to need about 85 mV.

The bulk ladder sets vbulk from code[3:0]. It is a stack of 34 diode-connected nfet_01v8_lvt devices, each in a p-well of its own with its body on its source, whose taps 0 to 15 a 4-bit tree of lvt transmission gates selects. doc/ladder.rst describes it, its sizing with the detector and its model.

The bodies are not ground at the carrier. Every device sits in one p-well inside a deep n-well, and the lateral p-well resistance, the p-well to deep n-well junction and the deep n-well's own resistance carry much of the input loss. Magic's extraction leaves them out, so `make well` adds them for every device from the drawn geometry (`arledsizer.well`), and signoff judges that netlist. The p-well floats at the carrier, because the ladder's output is a high impedance there and the block has no decoupling capacitor on vbulk. doc/well.rst describes the network, its checks and the figures behind these choices.

## Commands

| command | what it does |
|---|---|
| `make test` | sets up a virtual environment in build/venv and passes the tests |
| `make signoff` | builds the schematic netlist, the layout and the judged netlist from source and signs the block off |
| `make tables` | builds the device tables and the ladder's switch table in data/tables/ from the kit (27 ngspice runs, 3 min 22 s on 8 cores, and 9 short ones) |
| `make check` | holds the detector model against ngspice on the drawn core and writes doc/model_check.rst |
| `make ladder` | holds the ladder model against the ladder and trim benches on the judged netlist and writes doc/ladder_check.rst |

`make signoff` is the main job until the sizing tool takes it over. Both commands do their own set-up on a fresh machine of this project's kind. `.ci/run` installs what is missing, calls `make test`, builds with `make netlist layout well`, runs `signoff run signoff/envdet.toml` whole and prints signoff/pending.

## Tools

The project needs the SKY130A kit under `$PDK_ROOT` (default /opt/pdk), Magic, Netgen, xschem, ngspice, tclsh, KLayout's Python module and `signoff`, the machine's sign-off command. `signoff` judges DRC (KLayout deck and Magic's full rules), LVS (Magic and Netgen), extraction and the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

## Ports

| port | direction | description |
|---|---|---|
| rf | input | carrier from the transformer secondary |
| outp, outn | output | pseudo-differential baseband output |
| vcm | input | middle node of the chain |
| code[3:0] | input | ladder code at vdd levels, static; code[0] is the least significant bit, and code c puts tap c of 34 on vbulk |
| vbulk | output | p-well bias from the ladder, brought out for test; a high impedance at the carrier, with no decoupling |
| vdd | supply | tops the ladder and biases the deep n-well rings |
| vss | supply | hold capacitors, substrate tap and the bottom of the ladder |

## Model

The sizing tool predicts R_in, C_in, the bandwidth of each output, the output noise and k_ED from device tables, with the chain's operating point, the well network and the feed of vbulk in the network (`arledsizer.model`). The tables are committed in data/tables/ and rebuilt by `make tables`. `make check` holds the model against ngspice on the schematic and judged netlists of the drawn core. On the judged netlist the model also carries the extraction's wiring capacitance and wire resistance. About 17 Ohm of wire a chain net, from the plate of Cc to the fingers, lowers R_in so much that the model without it reads R_in up to 2.3 times too high. doc/model.rst describes the model, the tables and the results, with every miss.

## Layout

`layout/envdet.tcl` draws the block in Magic from `layout/envdet_params.tcl`, which sets the flavour, N, W, L, the finger count and the sides of Cc and Ch. One stage can be given sizes of its own (`set stage(up2) {w 200}`). Every stage is its own cell (envdet_up1 to envdet_upN and envdet_dn1 to envdet_dnN) with two devices from the kit's generator, each with shared source and drain diffusions and its own p-well guard ring on vbulk. The stages stand in one row inside one deep n-well, whose n-well ring is tied to vdd. The capacitors sit above the row, with the bottom plate on rf for Cc and on vss for Ch. A p-tap strip below the ring ties the substrate to vss. The script refuses a size outside every model bin of the flavour, an unknown flavour, an odd finger count (both outer strips of a device are its cathode) and a missing or garbled parameter file, with exit status 2 and one line that names the input.

`layout/ladder.tcl`, sourced by the same script, draws the bulk ladder as the cell envdet_ladder below the tap strip, from ladder_devices, ladder_w, ladder_l and ladder_fingers in the parameter file. Each stack device (envdet_rung) is an nfet_01v8_lvt with its gates and drain on an upper metal2 band and its source on a lower one, and its guard ring tied to the source, so it sits in a p-well island of its own. The islands stand in columns that run down and up in turn inside one deep n-well, whose n-well fills the gaps and is tied to vdd. Above the stack, a row holds the 15 muxes (envdet_mux) in tree order and the four code inverters (envdet_inv), with the code lines on metal2 between the nfets and pfets. Taps t[0] to t[15] rise from the stack on metal4, the mux pins drop on metal2, and a channel of metal3 tracks joins them. vbulk runs up on metal3 to the detector's vbulk rail, vdd on metal2 to the detector's n-well ring, and the row's vss rail is strapped to the tap strip. The mux and inverter sizes are fixed to the schematic's. The script also refuses a ladder of fewer than 16 devices, an odd finger count (both outer strips must be sources) and a ladder finger outside every nfet_01v8_lvt bin. At 34 devices of 24 x 5 um the ladder is 157.2 um x 63.2 um, in 7 columns of 5.

The schematic is `xschem/envdet.sch` with the stage cells `envdet_stage_up` and `envdet_stage_dn` and the ladder `envdet_ladder` with its cells `envdet_mux` and `envdet_inv`, drawn from the kit's symbols and netlisted by xschem into build/netlist/.

## Results

| figure | tt | ss | ff |
|---|---|---|---|
| R_in at 109 MHz, trimmed code, least of 30 samples | 1079 kOhm | 1186 kOhm | 874 kOhm |
| C_in at 109 MHz, trimmed code, greatest of 30 samples | 0.517 pF | 0.526 pF | 0.513 pF |
| bandwidth at code 15, slower output, least of 30 samples | 95.0 Hz | 37.5 Hz | 239.1 Hz |
| trimmed code | 0 | 11 (7 samples 12) | 0 |
| vbulk at code 15, greatest of 30 samples | 118.5 mV | 96.6 mV | 140.4 mV |
| smallest step of vbulk between codes, least of 30 samples | 3.9 mV | 3.3 mV | 4.5 mV |
| ladder supply current, greatest over codes and samples | 0.041 nA | 0.018 nA | 0.093 nA |
| differential output noise, 0.1 Hz to 10 kHz, greatest of 30 samples | 31.0 uV | 27.6 uV | 45.2 uV |

| figure | value |
|---|---|
| area | 17089 um² (167.0 um x 102.3 um), of which the ladder takes 157.2 um x 63.2 um |
| DRC, LVS, extraction | pass |
| whole `signoff run` on two cores (`taskset -c 0,1 signoff run signoff/envdet.toml -j 2`) | 37 min 38 s, of which the spec rows take 880 s and the two faults 1377 s (commit ec1ff3f; 65.8 min of CPU) |

The figures come from `make netlist layout well` and `signoff run signoff/envdet.toml -j 3` at commit d90c195 (`python -m arledsizer.figures build/signoff/envdet/spec/values.csv`, and the trimmed codes from the trim runs' logs), on the judged netlist: Magic's "rc" extraction with the well network and a floating p-well, fed by the block's own ladder. Every row of the specification that has a bench holds at every corner and sample; the conversion rows wait for their bench. The ladder-bit fault is caught (27.4 Hz at ss in the worst sample). The widened-stage fault (stage up2 at W = 360 um in schematic and layout) is not caught: it raises the worst C_in from 0.526 to 0.598 pF at ss, under the 1.4 pF limit, as the design review predicted. The miss stands in signoff/pending.

Before the ladder, the block of W = 60 um with 11 um capacitors read 1321 kOhm, 0.511 pF and 37.3 Hz at ss with an ideal bulk source of 12 mV a code (commit 4ebec2b). Before the well network was added, R_in read 46.2 MOhm and C_in 0.625 pF at ss on Magic's "c" extraction with vbulk held (commit 09e1ad5).

## Repository

| path | contents |
|---|---|
| arledsizer/ | the sizing tool: kit data (kit.py), device tables (tables.py), the switch table (switch.py), the detector model (model.py), the ladder model and its check (ladder.py, `python -m arledsizer ladder`), the prediction check (check.py, `python -m arledsizer check`), the well network (well.py) and the summary of signoff's figures (figures.py) |
| data/tables/ | device tables and the switch table, generated by `make tables` |
| xschem/ | schematics |
| layout/ | the Magic scripts (detector and ladder) and their parameter file |
| signoff/ | envdet.toml, the locked limits, pending |
| tests/ | pytest, cases/, faults/ |
| doc/ | design review table, bench reference, well network reference, detector model and its prediction check, bulk ladder and its check |
| benches/ | ngspice decks that signoff runs |
| sim/ | probes outside sign-off, one Makefile each: node capacitance, body resistance, the kit's junction diode, finger width, the model's speed, the ladder's size |
| .ci/run | CI |
