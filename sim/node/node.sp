envdet middle-node capacitance at 109 MHz
.include kit.spice
.include sizes.spice
xd1 in in a bulk sky130_fd_pr__nfet_01v8_lvt w={w} l={l} nf={nf}
+ ad={int((nf+1)/2)*w/nf*0.29} as={int((nf+2)/2)*w/nf*0.29} pd={2*int((nf+1)/2)*(w/nf+0.29)} ps={2*int((nf+2)/2)*(w/nf+0.29)}
xd2 a a out bulk sky130_fd_pr__nfet_01v8_lvt w={w} l={l} nf={nf}
+ ad={int((nf+1)/2)*w/nf*0.29} as={int((nf+2)/2)*w/nf*0.29} pd={2*int((nf+1)/2)*(w/nf+0.29)} ps={2*int((nf+2)/2)*(w/nf+0.29)}
vin in 0 0
vout out 0 0
vbulk bulk 0 0.164
ia 0 a dc 0 ac 1
.control
set num_threads=1
ac lin 1 109meg 109meg
let node_ff = 1e15 * imag(1 / v(a)) / (2 * pi * 109e6)
print node_ff
.endc
.end
