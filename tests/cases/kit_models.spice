* two bins of nfet_01v8_lvt and one without wmax of nfet_01v8, written for the tests
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b mult=1
.model nlowvt_model.0 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7
+ wmax = 1.0E-6 rbpb = 50 rbpd = 50 rbps = 50 rbdb = 50 rbsb = 50 gbmin = 1e-12
.model nlowvt_model.1 nmos
+ level = 54 lmin = 1.8E-7 lmax = 2.5E-7 wmin = 1.0E-6
+ wmax = 3.0E-6
.ends sky130_fd_pr__nfet_01v8_lvt
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.model nshort_model.0 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7
.ends sky130_fd_pr__nfet_01v8
