walltowall_cp reenable: VCP on the free filter while EN falls and rises with the clocks running
* ------------------------------------------------------------------------------
* reenable.sp : REF = FB, EN low for 0.5 us, 20 cycles after it rises
* ------------------------------------------------------------------------------
.include fixture.spice
.include ../spice/cp_top.spice

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
Xreference  iref vdd                                  reference
Xdut        ref  fb  en  iref t0 t1 t2 t3 t4 ts vcp vdd 0   cp_top
Xcode       t0 t1 t2 t3 t4 ts                               untrimmed

* ------------------------------------------------------------------------------
* Supply, clocks and EN
* ------------------------------------------------------------------------------
Vdd         vdd    0   {vdd}
Vclock_ref  ref_s  0   pulse(0 {vdd} 30n 0.5n 0.5n 24.5n 50n)
Rclock_ref  ref_s  ref 200
Vclock_fb   fb_s   0   pulse(0 {vdd} 30n 0.5n 0.5n 24.5n 50n)
Rclock_fb   fb_s   fb  200
* EN falls 2 ns before the seventh REF edge and rises 2 ns before the seventeenth,
* so the detector sees a REF and FB edge at once as the sources come up.
Ven         en_s   0   pwl(0 {vdd} 328n {vdd} 328.5n 0 828n 0 828.5n {vdd})
Ren         en_s   en  200

* free filter starts at VDD/2
.param vstart={vdd/2}
.csparam vstart={vstart}
.ic v(vcp)={vstart} v(xdut.xfilter.nz)={vstart}

.save v(ref) v(en) v(xdut.rdy) v(vcp) v(xdut.xfilter.nz)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
* The print step also caps the time step; at 0.5 ns the figures read as at 0.2 ns.
tran 0.5n 1830n

* A failed operating point drops the .ic values, so the start is written for the check.
let ref = v(ref)
let en = v(en)
let rdy = v(xdut.rdy)
let nz = v(xdut.xfilter.nz)
let vset = vstart + 0 * ref
wrdata reenable.dat ref en rdy vcp nz vset
.endc
.end
