* osc.sp  hoylc running at band code 4 and vtune = vdd/2
* ---------------------------------------------------------------------------

.param code=4 tune=0.5 enable0=1 kick=0.3
.include benches/drive.inc
.include netlist/hoylc.spice
.include netlist/inductor.spice
.option interp

.control
set wr_vecnames
set wr_singlescale

* running point
tran 4p 100n 0 4p
wrdata osc.txt all

* vtune ends, for device stress only
alterparam tune = 0
reset
tran 4p 12n 0 4p
wrdata osc_tune_lo.txt all
alterparam tune = 1
reset
tran 4p 12n 0 4p
wrdata osc_tune_hi.txt all
.endc

.end
