* osc.sp  hoylc running at band code 4 and vtune = vdd/2
* ---------------------------------------------------------------------------

.param code=4 tune=0.5 enable0=1 enable1=1 kick=0.3
.include benches/drive.inc
.include netlist/hoylc.spice
.include netlist/inductor.spice
.option interp

.control
set wr_vecnames
set wr_singlescale

* Node voltages and source currents, without the device models' internal
* nodes, which the stress measure reads at every device terminal. Only the
* last 15 ns of each run are kept, which hold the settling windows and the
* settled stress.
save nointernals

* running point
tran 4p 45n 30n 4p
wrdata osc.txt all

* vtune ends, for device stress only, each run to a settled state
* reset drops the nointernals choice, so it is given again before each run.
alterparam tune = 0
reset
save nointernals
tran 4p 40n 25n 4p
wrdata osc_tune_lo.txt all
alterparam tune = 1
reset
save nointernals
tran 4p 40n 25n 4p
wrdata osc_tune_hi.txt all
.endc

.end
