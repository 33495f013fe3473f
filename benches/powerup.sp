walltowall_cp powerup: VCP current and supply current after a ramp with EN low
* ------------------------------------------------------------------------------
* powerup.sp : supply ramp from zero, EN held low, VCP held at both window ends
* ------------------------------------------------------------------------------
.include fixture.spice
.include ../spice/cp_top.spice

* ------------------------------------------------------------------------------
* Two macros, one a window end; the references have a supply of their own
* ------------------------------------------------------------------------------
Xref_low    iref_low  vref                         reference_ramp
Xref_high   iref_high vref                         reference_ramp
Xlow        ref fb en iref_low  vcp_low  vdd 0     cp_top
Xhigh       ref fb en iref_high vcp_high vdd 0     cp_top

* ------------------------------------------------------------------------------
* 1 us supply ramp, EN low, clocks and the held VCP points
* ------------------------------------------------------------------------------
Vdd         vdd        0  pwl(0 0 1u {vdd})
Vref        vref       0  pwl(0 0 1u {vdd})
Ven         en_s       0  0
Ren         en_s       en 200

* Clock highs follow the supply ramp, as the logic that drives them shares it.
Vphase_ref  phase_ref  0  pulse(0 1 30n 0.5n 0.5n 24.5n 50n)
Bclock_ref  ref_s      0  v = v(vdd) * v(phase_ref)
Rclock_ref  ref_s      ref 200
Vphase_fb   phase_fb   0  pulse(0 1 35n 0.5n 0.5n 24.5n 50n)
Bclock_fb   fb_s       0  v = v(vdd) * v(phase_fb)
Rclock_fb   fb_s       fb 200

Vlow        vcp_low    0  pwl(0 0 1u 0.5)
Vhigh       vcp_high   0  pwl(0 0 1u {vdd-0.5})

.save v(vdd) v(ref) i(vlow) i(vhigh) i(vdd)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
* 110 reference cycles: 20 in the ramp, 70 while the filter charges, 20 measured
tran 0.5n 5530n uic

* VCP currents of both copies; supply current of both macros, halved
let vdd = v(vdd)
let ref = v(ref)
let ilow = i(vlow)
let ihigh = i(vhigh)
let idd = -i(vdd) / 2
wrdata powerup.dat vdd ref ilow ihigh idd
.endc
.end
