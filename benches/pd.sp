* pd.sp  hoylc held powered down at band code 7 and vtune = vdd
* ---------------------------------------------------------------------------

.param code=7 tune=1 enable0=0 enable1=0 kick=0.3
.include benches/drive.inc
.include netlist/hoylc.spice
.include netlist/inductor.spice
.option interp

.control
set wr_vecnames
set wr_singlescale
save xdut.tankp xdut.tankn en vdd vdd#branch
tran 4p 40n 0 4p
wrdata pd.txt xdut.tankp xdut.tankn en vdd vdd#branch
.endc

.end
