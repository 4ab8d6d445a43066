# envdet sizes, from the lvt start point of the design review with W raised to 60 um;
# fingers of 5 um keep the noise lowest among those that meet the bandwidth (make -C sim/fingers sweep)
# cc and ch are cap_mim_m3_1 sides in um; 11 x 11 um is about 250 fF, 1.7 times
# the 148 fF of a middle node at tt and 164 mV (make -C sim/node typical)

set flavour nfet_01v8_lvt
set stages 3
set w 60
set l 0.35
set fingers 12
set cc_w 11
set cc_l 11
set ch_w 11
set ch_l 11

# one stage of its own: set stage(up2) {w 200}
array set stage {}
