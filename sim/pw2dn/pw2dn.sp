p-well to deep n-well diode at the drawn p-well of envdet
.include kit.spice
xd a c sky130_fd_pr__model__parasitic__diode_pw2dn area=901 perim=245
va a 0 dc 0.164 ac 1
vc c 0 dc 0.4
.control
set num_threads=1
set numdgt=7

* reverse bias
op
let anode = i(va)
let cathode = i(vc)
let balance = anode + cathode
let id = @d.xd.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
let cd = @d.xd.dsky130_fd_pr__model__parasitic__diode_pw2dn[cd]
echo "reverse 0.236 V: anode $&anode cathode $&cathode sum $&balance"
echo "reverse 0.236 V: id $&id cd $&cd"

ac lin 1 109meg 109meg
let y = -i(va) / v(a)
let c_ff = 1e15 * imag(y) / (2 * pi * 109e6)
echo "ac 109 MHz: c_ff $&c_ff"

* forward bias
alter va dc = 0.9
op
let anode = i(va)
let cathode = i(vc)
let balance = anode + cathode
let id = @d.xd.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
echo "forward 0.5 V: anode $&anode cathode $&cathode sum $&balance"
echo "forward 0.5 V: id $&id"

* hand figures from the tt model
let area = 901
let perim = 245
let vr = 0.236
let c_hand = 1e15 * (3.824e-4 * 1e-12 * area * (1 + vr / 0.58758)^(-0.33982) + 3.743e-16 * perim * (1 + vr / 0.5348)^(-0.23357))
echo "hand: c_ff $&c_hand"
let temp = 300.15
let tnom = 303.15
* boltzmann and charge as ngspice has them
let vt = 1.38064852e-23 / 1.6021766208e-19 * temp
let vte = 1.0791 * vt
let ratio = temp / tnom
* the model gives no ns, so ngspice scales the sidewall saturation current with ns = 1
let is_bottom = 1.4693e-17 * area * exp((ratio - 1) * 1.17 / vte + 3 / 1.0791 * ln(ratio))
let is_side = 7.41e-18 * perim * exp((ratio - 1) * 1.17 / vt + 3 * ln(ratio))
let is = is_bottom + is_side
* gmin of 1e-12 sits across the junction and counts in id
let forward = is * (exp(0.5 / vte) - 1) + 1e-12 * 0.5
* spice's reverse form below -3 n vt
let reverse = -is * (1 + (3 * vte / (-vr * exp(1)))^3) - 1e-12 * vr
echo "hand: is $&is forward $&forward reverse $&reverse"
.endc
.end
