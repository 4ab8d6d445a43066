dc current of one chain finger of envdet across vds = 0
* template: sim/shift/shift.py fills in the fields in braces
.lib {library} tt
.temp 27
* the kit sets .option scale=1u, so w, l, ad, pd, as and ps are in um and um^2 without a suffix
xchain swing swing 0 vbulk sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 pd=6.58 as=0.435 ps=3.29
vswing swing 0 dc 0
vbias vbulk 0 dc {vbulk}
.options gmin=1e-15 reltol=1e-7 abstol=1e-18 vntol=1e-11
.control
set num_threads=1
set filetype=binary
dc vswing {low} {high} {spacing}
write step.raw i(vswing)
.endc
.end
