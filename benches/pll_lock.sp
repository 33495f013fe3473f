walltowall_cp pll_lock: the closed loop from EN rising
* ------------------------------------------------------------------------------
* pll_lock.sp : pll_top from EN rising with VCP set, REF running
* ------------------------------------------------------------------------------
.include fixture.spice
.include ../spice/cp_top.spice
.include ../spice/pll_top.spice

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
Xreference  iref vdd_ref                                    reference
Xdut        ref  en  iref t0 t1 t2 t3 t4 ts clk vcp vdd 0   pll_top
Xcode       t0 t1 t2 t3 t4 ts                               untrimmed

* ------------------------------------------------------------------------------
* Start
* ------------------------------------------------------------------------------
* Both filter capacitors start at vstart. EN rises at on, and for the relock
* run falls at off and rises again at back.
.param vstart=0.5 on=10n off=1 back=1 stop=4u
.ic v(vcp)={vstart} v(xdut.xmacro.xfilter.nz)={vstart}

* ------------------------------------------------------------------------------
* Supplies, enable and REF
* ------------------------------------------------------------------------------
* The reference current has a supply of its own, so vdd carries the macro, the
* vco and the divider.
Vdd         vdd     0  {vdd}
Vref_supply vdd_ref 0  {vdd}
Ven         en_s    0  pwl(0 0 {on} 0 {on+1n} {vdd} {off} {vdd} {off+1n} 0 {back} 0 {back+1n} {vdd})
Ren         en_s    en 200
Vref        ref_s   0  pulse(0 {vdd} 25n 0.5n 0.5n 24.5n 50n)
Rref        ref_s   ref 200

.save v(ref) v(xdut.fb) v(vcp) v(clk) v(en) v(xdut.xmacro.rdy) i(vdd)
.tran 20p {stop}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
let ref = v(ref)
let fb = v(xdut.fb)
let vcp = v(vcp)
let clk = v(clk)
let en = v(en)
let rdy = v(xdut.xmacro.rdy)
let idd = -i(vdd)
wrdata pll_lock.dat ref fb vcp clk en rdy idd
.endc
.end
