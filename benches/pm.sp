walltowall_cp pm: buffer loop gain with the idle branch as its load
* ------------------------------------------------------------------------------
* pm.sp : loop broken at INN, three VCP points, four steering states
* ------------------------------------------------------------------------------
.include fixture.spice

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
Xreference  iref vdd                                            reference
Xbias       en   iref vbnc vbp vbpc ibuf vdd 0                  cp_bias
Xcore       iref vbnc vbp vbpc up upb dn dnb vcp vidle vdd 0    cp_core
Xbuffer     vcp  inn  vidle ibuf en vdd 0                       cp_buffer
Cw_vidle    vidle 0 15f

* ------------------------------------------------------------------------------
* Loop break: closed at DC through the inductor, driven at AC through the capacitor
* ------------------------------------------------------------------------------
Lbreak      vidle inn  1e6
Cbreak      inn   test 1
Vtest       test  0    dc 0 ac 1

* ------------------------------------------------------------------------------
* Supply, enable, steering and VCP
* ------------------------------------------------------------------------------
Vdd         vdd   0  {vdd}
Vmonitor    mon   0  {vdd}
Ven         en_s  0  {vdd}
Ren         en_s  en 200
Vup         up_s  0  0
Rup         up_s  up 200
Vupb        upb_s 0  {vdd}
Rupb        upb_s upb 200
Vdn         dn_s  0  0
Rdn         dn_s  dn 200
Vdnb        dnb_s 0  {vdd}
Rdnb        dnb_s dnb 200
Vcp         vcp   0  {vdd/2}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
let high = @vmonitor[dc]
let points = vector(3)
let points[0] = 0.5
let points[1] = high / 2
let points[2] = high - 0.5
set high = $&high

* states: idle (both to VIDLE), UP to VCP, DN to VCP, both to VCP
let upstate = vector(4)
let upstate[1] = 1
let upstate[3] = 1
let dnstate = vector(4)
let dnstate[2] = 1
let dnstate[3] = 1
foreach point_index 0 1 2
  foreach state_index 0 1 2 3
    let point = const.points[$point_index]
    let up = const.upstate[$state_index] * const.high
    let dn = const.dnstate[$state_index] * const.high
    let upb = const.high - up
    let dnb = const.high - dn
    set point = $&point
    set up = $&up
    set upb = $&upb
    set dn = $&dn
    set dnb = $&dnb
    alter vcp dc=$point
    alter vup dc=$up
    alter vupb dc=$upb
    alter vdn dc=$dn
    alter vdnb dc=$dnb
    ac dec 20 1k 1g
    let loop = -v(vidle) / v(inn)
    let mag = mag(loop)
    let phase = cph(loop)
    set file = pm_{$point_index}{$state_index}.dat
    wrdata $file mag phase
  end
end
.endc
.end
