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
Xdut        ref  fb  en  iref t0 t1 t2 t3 t4 ts vcp vdd 0   cp_top
Xcode       t0 t1 t2 t3 t4 ts                               untrimmed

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

* filter starts at VDD/2
.param vstart={vdd/2}
.csparam vstart={vstart}
.ic v(vcp)={vstart} v(xdut.xfilter.nz)={vstart}

.save v(ref) i(vdd) v(vcp) v(xdut.xfilter.nz)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
* The print step also caps the time step; at 0.5 ns the figures read as at 0.1 ns.
tran 0.5n 430n
let ref = v(ref)
let idd = -i(vdd)

* A failed operating point drops the .ic values, so the start is written for the check.
let vcp = v(vcp)
let nz = v(xdut.xfilter.nz)
let vset = vstart + 0 * vcp
wrdata supply.dat ref idd vcp nz vset
.endc
.end
