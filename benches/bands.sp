* bands.sp  hoylc at every band code and both vtune ends
* ---------------------------------------------------------------------------

.param code=0 tune=0 enable0=1 enable1=1 kick=0.3
.include benches/drive.inc
.include netlist/hoylc.spice
.include netlist/inductor.spice
.option interp

.control
set wr_vecnames
set wr_singlescale
save xdut.tankp xdut.tankn

* Only the last 14 ns are kept, which hold both frequency windows.
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  alterparam tune = 0
  reset
  tran 4p 30n 16n 4p
  wrdata band_c{$code}_lo.txt xdut.tankp xdut.tankn
  alterparam tune = 1
  reset
  tran 4p 30n 16n 4p
  wrdata band_c{$code}_hi.txt xdut.tankp xdut.tankn
end
.endc

.end
