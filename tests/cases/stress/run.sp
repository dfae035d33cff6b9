* run.sp  small deck for the stress tests
.subckt pair d1 d2 t
xm1 d1 d2 t 0 sg13_lv_nmos w=1u l=0.13u
xm2 d2 d1 t 0 sg13_lv_nmos w=1u l=0.13u
.ends pair
.include top.spice
vdd vdd 0 1.2
.control
tran 1p 1n
.endc
.end
