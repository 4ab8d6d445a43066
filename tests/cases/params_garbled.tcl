set flavour nfet_01v8_lvt
set stages 3
set w {50
