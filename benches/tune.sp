* tune.sp  hoylc frequency against vtune at every band code
* ---------------------------------------------------------------------------

.param code=0 tune=0 enable0=1 enable1=1 kick=0.3
.include benches/drive.inc
.include netlist/hoylc.spice
.include netlist/inductor.spice
.option interp

.control
set wr_vecnames
set wr_singlescale
save xdut.tankp xdut.tankn vtune vdd

* supply of this corner
op
let supply_now = v(vdd)
set supply = $&supply_now

* 0.2 V steps up to the supply
* Each run's plot is destroyed once written, because some 50 plots held in
* memory slow the later runs down.
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  foreach volts 0.0 0.2 0.4 0.6 0.8 1.0 1.2
    if $volts < $supply + 0.001
      let fraction = $volts / $supply
      alterparam tune = $&fraction
      reset
      tran 4p 30n 16n 4p
      wrdata tune_c{$code}_{$volts}.txt xdut.tankp xdut.tankn vtune vdd
      destroy all
    end
  end
end
.endc

.end
