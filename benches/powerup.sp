walltowall_cp powerup: VCP current and supply current after a ramp with EN low
* ------------------------------------------------------------------------------
* powerup.sp : supply ramp from zero, EN held low, VCP held at one window end
* ------------------------------------------------------------------------------
.include fixture.spice
.include ../spice/cp_top.spice

* ------------------------------------------------------------------------------
* Circuit; the reference has a supply of its own
* ------------------------------------------------------------------------------
Xreference  iref vref                              reference_ramp
Xdut        ref fb en iref t0 t1 t2 t3 t4 ts vcp vdd 0   cp_top
Xcode       t0 t1 t2 t3 t4 ts                            untrimmed

* ------------------------------------------------------------------------------
* 1 us supply ramp, EN low, clocks and the held VCP point (the bench sets both)
* ------------------------------------------------------------------------------
* VCP goes from start to hold with the supply ramp, and the filter starts charged
* to start. At the low end it holds 0.5 V throughout, so the filter is charged
* from the start; at the high end it follows the supply, since above it a drain
* junction would conduct. The run starts from an operating point with the supply
* at zero, which charges the capacitors' inner nodes behind their series
* resistors with nz; under uic they would start empty and drain nz at once.
.param hold=0.5 start=0.5 stop=3.5u
.csparam stop={stop}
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

Vhold       vcp        0  pwl(0 {start} 1u {hold})
.ic v(xdut.xfilter.nz)={start}
.csparam start={start}

.save v(vdd) v(ref) v(vcp) v(xdut.xfilter.nz) i(vhold) i(vdd)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
* The low end is measured from 3 us, the high end from 4.5 us, 8 cycles each.
tran 0.5n $&stop

let vdd = v(vdd)
let ref = v(ref)
let ivcp = i(vhold)
let idd = -i(vdd)
let nz = v(xdut.xfilter.nz)
let vset = start + 0 * nz
wrdata powerup.dat vdd ref vcp ivcp idd nz vset
.endc
.end
