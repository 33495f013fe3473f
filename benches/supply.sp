walltowall_cp supply: mean supply current at 20 MHz
* ------------------------------------------------------------------------------
* supply.sp : zero phase error, free filter at VDD/2
* ------------------------------------------------------------------------------
.include fixture.spice
.include ../spice/cp_top.spice

* ------------------------------------------------------------------------------
* Circuit (the reference draws from the same supply)
* ------------------------------------------------------------------------------
Xreference  iref vdd                               reference
Xdut        ref  fb  en  iref vcp vdd 0            cp_top

* ------------------------------------------------------------------------------
* Supply, enable and clocks
* ------------------------------------------------------------------------------
Vdd         vdd    0  {vdd}
Ven         en_s   0  {vdd}
Ren         en_s   en 200
Vref        ref_s  0  pulse(0 {vdd} 30n 0.5n 0.5n 24.5n 50n)
Rref        ref_s  ref 200
Vfb         fb_s   0  pulse(0 {vdd} 30n 0.5n 0.5n 24.5n 50n)
Rfb         fb_s   fb 200

.ic v(vcp)={vdd/2} v(xdut.xfilter.nz)={vdd/2}
.save v(ref) i(vdd)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.1n 430n
let ref = v(ref)
let idd = -i(vdd)
wrdata supply.dat ref idd
.endc
.end
