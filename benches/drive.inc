* ---------------------------------------------------------------------------
* drive.inc  pin drive, loads and tank seed of the hoylc benches
* ---------------------------------------------------------------------------
* The including deck sets code, tune, enable0, enable1 and kick. en starts at
* enable0 and moves to enable1 over 100 ps, both as fractions of vdd.

.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}

* supply
vdd vdd 0 {vdd}

* pins through 1 kohm
ven     en_drive    0 pwl(0 {enable0*vdd} 100p {enable1*vdd})
ren     en_drive    en    1k
vband0  band0_drive 0 {bit0*vdd}
rband0  band0_drive band0 1k
vband1  band1_drive 0 {bit1*vdd}
rband1  band1_drive band1 1k
vband2  band2_drive 0 {bit2*vdd}
rband2  band2_drive band2 1k
vvtune  vtune_drive 0 {tune*vdd}
rvtune  vtune_drive vtune 1k

* reference current, drawn out of the pin
iiref   iref 0 50u
riref   iref 0 100k

* divider input, 40 fF a side
cloadp  outp 0 40f
cloadn  outn 0 40f

* tank seed
* Opposite 100 ps steps through 1 fF leave about 1 mV across the tank and no
* current in the coil, which a .ic on the tank nodes would not.
vkickp  kickp 0 pwl(0 0 100p {kick})
ckickp  kickp xdut.tankp 1f
vkickn  kickn 0 pwl(0 0 100p {-kick})
ckickn  kickn xdut.tankn 1f

xdut vdd 0 en band0 band1 band2 vtune iref outp outn hoylc
