walltowall_cp chain_free: charge per cycle over phase error on the free filter
* ------------------------------------------------------------------------------
* chain_free.sp : phase steps with VCP on the filter from VDD/2
* ------------------------------------------------------------------------------
.include fixture.spice
.include chain_clocks.spice
.include ../spice/cp_top.spice

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
Xclock      ref  fb                                   clock_free
Xreference  iref vdd                                  reference
Xdut        ref  fb  en  iref t0 t1 t2 t3 t4 ts vcp vdd 0   cp_top
Xcode       t0 t1 t2 t3 t4 ts                               untrimmed

* ------------------------------------------------------------------------------
* Supply and enable
* ------------------------------------------------------------------------------
Vdd         vdd    0   {vdd}
Ven         en_s   0   {vdd}
Ren         en_s   en  200

* free filter starts at VDD/2
.param vstart={vdd/2}
.csparam vstart={vstart}
.ic v(vcp)={vstart} v(xdut.xfilter.nz)={vstart}

.save v(ref) v(fb) v(vcp) v(xdut.xfilter.nz)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.1n 1130n

* The filter's two node voltages carry its charge; the bench's filter run at the
* same corner gives the capacitances. A failed operating point drops the .ic
* values, so the start is written for the check.
let ref = v(ref)
let fb = v(fb)
let nz = v(xdut.xfilter.nz)
let vset = vstart + 0 * vcp
wrdata chain.dat ref fb vcp nz vset
.endc
.end
