walltowall_cp chain_held: charge per cycle over phase error, VCP held by a source
* ------------------------------------------------------------------------------
* chain_held.sp : phase steps at one held VCP point, the charge from its source
* ------------------------------------------------------------------------------
.include fixture.spice
.include chain_clocks.spice
.include ../spice/cp_top.spice

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
Xclock      ref  fb                                   clock_held
Xreference  iref vdd                                  reference
Xdut        ref  fb  en  iref t0 t1 t2 t3 t4 ts vcp vdd 0   cp_top
Xcode       t0 t1 t2 t3 t4 ts                               untrimmed

* ------------------------------------------------------------------------------
* Supply, enable and the held VCP point (the bench sets hold)
* ------------------------------------------------------------------------------
.param hold=0.5
Vdd         vdd    0   {vdd}
Ven         en_s   0   {vdd}
Ren         en_s   en  200
Vhold       vcp    0   {hold}

.save v(ref) v(fb) i(vhold)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.1n 730n

* charge into VCP from the holding source
let ref = v(ref)
let fb = v(fb)
let icp = i(vhold)
wrdata chain.dat ref fb icp
.endc
.end
