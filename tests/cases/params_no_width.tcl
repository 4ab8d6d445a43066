set flavour nfet_01v8_lvt
set stages 3
set l 0.35
set fingers 10
set cc_w 11
set cc_l 11
set ch_w 11
set ch_l 11
