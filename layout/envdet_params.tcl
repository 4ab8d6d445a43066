# envdet sizes, the one source for the layout, the model and the checks
# W = 90 um was sized with the bulk ladder for the bandwidth at ss (make -C sim/ladder sweep);
# fingers of 5 um keep the noise lowest among those that meet the bandwidth (make -C sim/fingers sweep)
# cc and ch are cap_mim_m3_1 sides in um; 9 x 9 um is about 167 fF, 0.76 times
# the 221 fF of a middle node at tt and 164 mV (make check prints it)

set flavour nfet_01v8_lvt
set stages 3
set w 90
set l 0.35
set fingers 18
set cc_w 9
set cc_l 9
set ch_w 9
set ch_l 9

# one stage of its own: set stage(up2) {w 200}
array set stage {}

# bulk ladder: diode-connected devices from vss to vdd, each in its own p-well
set ladder_devices 34
set ladder_w 120
set ladder_l 0.5
set ladder_fingers 24
