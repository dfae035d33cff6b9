* startup.sp  hoylc from enable at band code 0 and vtune = vdd/2
* ---------------------------------------------------------------------------

.param code=0 tune=0.5 enable0=0 enable1=1 kick=0.3
.include benches/drive.inc
.include netlist/hoylc.spice
.include netlist/inductor.spice
.option interp

.control
set wr_vecnames
set wr_singlescale

* node voltages and source currents, without the device models' internal nodes
save nointernals
tran 4p 40n 0 4p
wrdata startup.txt all
.endc

.end
