envdet ladder bench
* .op at every code: supply current, forward bias of vbulk over vcm and the step between codes

xdut rf outp outn vcm vbulk vdd vss c3 c2 c1 c0 envdet
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0
vrf rf 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
.csparam supply={vdd}

.control
set num_threads=1
set code = 0
set i_max = 0
set fwd_max = -1
set step_min = 1
set last = 0
while $code < 16
  * signoff fills in $ROOT, which plain ngspice does not know
  source $ROOT/benches/codes.ctl
  op
  let fwd = v(vbulk) - v(vcm)
  let drawn = -i(vdd)
  set fwd_now = "$&fwd"
  set i_now = "$&drawn"
  echo "code $code: vbulk $fwd_now V, supply $i_now A"
  if $i_now > $i_max
    set i_max = $i_now
  end
  if $fwd_now > $fwd_max
    set fwd_max = $fwd_now
  end
  if $code > 0
    let rise = $fwd_now - $last
    set rise = "$&rise"
    if $rise < $step_min
      set step_min = $rise
    end
  end
  set last = $fwd_now
  let next = $code + 1
  set code = "$&next"
end
let i_max_na = 1e9 * $i_max
let fwd_max_mv = 1e3 * $fwd_max
let step_min_mv = 1e3 * $step_min
print i_max_na fwd_max_mv step_min_mv
.endc
.end
