walltowall_cp qnet: net charge per cycle at zero phase error
* ------------------------------------------------------------------------------
* qnet.sp : REF = FB, VCP held at five window points
* ------------------------------------------------------------------------------
.include fixture.spice
.include ../spice/cp_top.spice

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
Xreference  iref vdd                               reference
Xdut        ref  fb  en  iref t0 t1 t2 t3 t4 ts vcp vdd 0   cp_top
Xcode       t0 t1 t2 t3 t4 ts                               untrimmed

* ------------------------------------------------------------------------------
* Supply, enable, clocks and the VCP source
* ------------------------------------------------------------------------------
Vdd         vdd    0  {vdd}
Vmonitor    mon    0  {vdd}
Ven         en_s   0  {vdd}
Ren         en_s   en 200
Vref        ref_s  0  pulse(0 {vdd} 30n 0.5n 0.5n 24.5n 50n)
Rref        ref_s  ref 200
Vfb         fb_s   0  pulse(0 {vdd} 30n 0.5n 0.5n 24.5n 50n)
Rfb         fb_s   fb 200
Vcp         vcp    0  {vdd/2}

.save v(ref) i(vcp)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
let high = @vmonitor[dc]
let points = 0.5 + (high - 1.0) / 4 * vector(5)

* 0.5 V, then four equal steps to VDD-0.5 V
foreach index 1 2 3 4 5
  let point = const.points[$index - 1]
  set point = $&point
  alter vcp dc=$point
  tran 0.2n 330n
  let ref = v(ref)
  let icp = i(vcp)
  set file = qnet_{$index}.dat
  wrdata $file ref icp
end
.endc
.end
