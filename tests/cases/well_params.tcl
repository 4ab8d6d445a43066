# one stage a side, two 5 um fingers a device
set flavour nfet_01v8_lvt
set stages 1
set w 10
set l 0.35
set fingers 2
set cc_w 11
set cc_l 11
set ch_w 11
set ch_l 11
array set stage {}

# a small ladder that the script draws
set ladder_devices 16
set ladder_w 60
set ladder_l 0.5
set ladder_fingers 12
