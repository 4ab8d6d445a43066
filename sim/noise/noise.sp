thermal noise of diode-connected lvt fingers at Vds = 0
.include kit.spice
.temp 27
.param l=0.35 narrow=5 wide=500

* drains held by 1 pF alone
xnarrow dn dn 0 0 sky130_fd_pr__nfet_01v8_lvt w={narrow} l={l} nf=1
+ ad={narrow*0.29} as={narrow*0.29} pd={2*(narrow+0.29)} ps={2*(narrow+0.29)}
cnarrow dn 0 1p
inarrow 0 dn dc 0 ac 1
xwide dw dw 0 0 sky130_fd_pr__nfet_01v8_lvt w={wide} l={l} nf=1
+ ad={wide*0.29} as={wide*0.29} pd={2*(wide+0.29)} ps={2*(wide+0.29)}
cwide dw 0 1p
iwide 0 dw dc 0 ac 1

* the circuit's temperature in degrees C as a node voltage
bcelsius celsius 0 v=temper

.control
set num_threads=1

op
let temperature = v(celsius)
echo "temperature $&temperature"

let narrow_gds = @m.xnarrow.msky130_fd_pr__nfet_01v8_lvt[gds]
let narrow_gm = @m.xnarrow.msky130_fd_pr__nfet_01v8_lvt[gm]
let narrow_gbd = @m.xnarrow.msky130_fd_pr__nfet_01v8_lvt[gbd]
let narrow_ids_vdseff = @m.xnarrow.msky130_fd_pr__nfet_01v8_lvt[id] / @m.xnarrow.msky130_fd_pr__nfet_01v8_lvt[vdseff]
echo "narrow_gds $&narrow_gds"
echo "narrow_gm $&narrow_gm"
echo "narrow_gbd $&narrow_gbd"
echo "narrow_ids_vdseff $&narrow_ids_vdseff"

let wide_gds = @m.xwide.msky130_fd_pr__nfet_01v8_lvt[gds]
let wide_gm = @m.xwide.msky130_fd_pr__nfet_01v8_lvt[gm]
let wide_gbd = @m.xwide.msky130_fd_pr__nfet_01v8_lvt[gbd]
let wide_ids_vdseff = @m.xwide.msky130_fd_pr__nfet_01v8_lvt[id] / @m.xwide.msky130_fd_pr__nfet_01v8_lvt[vdseff]
echo "wide_gds $&wide_gds"
echo "wide_gm $&wide_gm"
echo "wide_gbd $&wide_gbd"
echo "wide_ids_vdseff $&wide_ids_vdseff"

* 1 mHz is far below both RC corners
ac lin 1 1m 1m
noise v(dn) inarrow lin 1 1m 1m
noise v(dw) iwide lin 1 1m 1m

let fourkt = 4 * boltz * (op1.temperature - kelvin)

let narrow_nyquist = fourkt * real(ac1.dn)
let narrow_noise = noise1.onoise_spectrum^2
let narrow_ratio = narrow_noise / narrow_nyquist
echo "narrow_nyquist $&narrow_nyquist"
echo "narrow_noise $&narrow_noise"
echo "narrow_ratio $&narrow_ratio"

let wide_nyquist = fourkt * real(ac1.dw)
let wide_noise = noise2.onoise_spectrum^2
let wide_ratio = wide_noise / wide_nyquist
echo "wide_nyquist $&wide_nyquist"
echo "wide_noise $&wide_noise"
echo "wide_ratio $&wide_ratio"
.endc
.end
