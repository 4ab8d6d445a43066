# envdet sizes, the one source for the layout, the model and the checks
# the sizing tool's nfet_01v8_lvt answer for the letter's case (make sweep at commit 5008d4c,
# sim/sweep/nfet_01v8_lvt.tcl), predicted to trim ss at code 8 with a gain ratio of 1.861, where
# the first drawn block (N = 3, W = 90 um in 18 fingers, L = 0.35 um, 9 um capacitors) was
# predicted at 1.469
# cc and ch are cap_mim_m3_1 sides in um, 147.4 fF and 73.7 fF

set flavour nfet_01v8_lvt
set stages 1
set w 12
set l 0.5
set fingers 4
set cc_w 8.435
set cc_l 8.435
set ch_w 5.92
set ch_l 5.92

# one stage of its own: set stage(up1) {w 48}
array set stage {}

# single-branch references: the upper or the lower half with its devices scaled by the factor that
# gives the detector's C_in at tt within 1 %, 2.017 (up) and 2.41 (down), and its capacitor sides by
# its square root; at 1.944 and 2.057 they read 0.969 and 0.878 of it (signoff sim conversion at tt)
array set ref {}
set ref(up) {w 24.2 fingers 8 cc_w 11.98 cc_l 11.98 ch_w 8.41 ch_l 8.41}
set ref(down) {w 28.92 fingers 8 cc_w 13.095 cc_l 13.095 ch_w 9.19 ch_l 9.19}

# bulk ladder: diode-connected devices from vss to vdd, each in its own p-well
set ladder_devices 34
set ladder_w 120
set ladder_l 0.5
set ladder_fingers 24
