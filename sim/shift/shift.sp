rectified shift of one chain finger of envdet at a set dc vds
* template: sim/shift/shift.py fills in the fields in braces
.lib {library} tt
.temp 27
* the kit sets .option scale=1u, so w, l, ad, pd, as and ps are in um and um^2 without a suffix
xchain swing swing hold vbulk sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 pd=6.58 as=0.435 ps=3.29
vrf rf 0 dc 0 sin(0 {peak} {frequency})
cc rf swing 36.9f
ch hold 0 18.4f
rhold hold 0 1g
vbias vbulk 0 dc {vbulk}
ibias hold swing dc 0
* at reltol=1e-5 the shift at 0.5 mV of drive read 0.2 uV (25 %) more negative than at 1e-7, where
* 1e-8 agrees within 0.1 nV, so the tolerances are tight and the .op is checked against the dc sweep
.options gmin=1e-15 reltol=1e-7 abstol=1e-18 vntol=1e-11
.control
set num_threads=1

* dc vds onto the target
* $& writes six digits, enough for the bias current, so the loop stops at 10 nV
set bias = 0
set slope = 1e-10
set secant = 0
set converged = 0
repeat 20
  alter ibias dc = $bias
  op
  let vds = v(swing) - v(hold)
  let miss = {target} - vds
  if abs(miss) < 1e-8
    set converged = 1
    break
  end
  if $secant eq 1
    let slope = ($bias - $last) / (vds - $lastvds)
    set slope = "$&slope"
  end
  set last = $bias
  set lastvds = "$&vds"
  set secant = 1
  let next = $bias + $slope * miss
  set bias = "$&next"
end
let operating = vds * 1e6
echo "figure converged $converged"
echo "figure bias $bias"
echo "figure operating $&operating"

* mean vds of the last two windows of ten cycles against t = 0
* the run goes one cycle past the last window, which otherwise picks up the final step
tran {step} {stop} 0 {step}
let vds = v(swing) - v(hold)
let start = vds[0]
meas tran before avg vds from = {before} to = {last}
meas tran settled avg vds from = {last} to = {end}
meas tran top max vds from = {last} to = {end}
meas tran bottom min vds from = {last} to = {end}
let origin = start * 1e6
let shift = (settled - start) * 1e6
let drift = (settled - before) * 1e6
let across = (top - bottom) / 2 * 1e3
echo "figure origin $&origin"
echo "figure shift $&shift"
echo "figure drift $&drift"
echo "figure across $&across"
.endc
.end
