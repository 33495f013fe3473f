walltowall_cp pm: buffer loop gain with the idle branch as its load
* ------------------------------------------------------------------------------
* pm.sp : loop broken at INN, over VCP and the steering states
* ------------------------------------------------------------------------------
.include fixture.spice

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
Xreference  iref vdd                                            reference
Xbias       en   iref vbnc vbp vbpc ibuf rdy vdd 0                  cp_bias
* the trim is left off the sum nodes: at code zero its legs are off
Xcore       iref vbnc vbp vbpc up upb dn dnb vcp vidle upsum dnsum vdd 0  cp_core
Xbuffer     vcp  inn  vidle ibuf en rdy vdd 0                       cp_buffer
Cw_vidle    vidle 0 13.1f   ; VIDLE's wire in spice/cp_top_wires.spice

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

* VCP step of a sweep over the window, 0 for the fixed points
.param pm_step=0
Vstep       step  0  {pm_step}
Rstep       step  0  1k

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
let high = @vmonitor[dc]
let step = @vstep[dc]
set high = $&high

* VCP points
* VDD-1.3 V lies where both input pairs conduct at 3.0 V. The margin sweep record
* runs the whole window in 0.1 V steps beside these points.
if step eq 0
  let points = vector(4)
  let points[0] = 0.5
  let points[1] = high / 2
  let points[2] = high - 1.3
  let points[3] = high - 0.5
else
  let points = 0.5 + step * vector(floor((high - 1) / step + 0.5) + 1)
end
let count = length(points)

* states: idle (both to VIDLE), UP to VCP, DN to VCP, both to VCP
* vector(4) counts 0 to 3, so each state vector starts from zeros
let upstate = 0 * vector(4)
let upstate[1] = 1
let upstate[3] = 1
let dnstate = 0 * vector(4)
let dnstate[2] = 1
let dnstate[3] = 1
let point_index = 0
while point_index < count
  foreach state_index 0 1 2 3
    setplot const
    let point = points[point_index]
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

    * The loop-break inductor closes the loop at DC, so INN must equal VIDLE. A
    * failed operating point falls back to a transient one, which leaves INN at 0 V.
    op
    let offset = v(inn) - v(vidle)
    set offset = $&offset

    * steering drive as simulated, which the post checks against the state
    let drive = v(vdd)
    set drive_vdd = $&drive
    let drive = v(up)
    set drive_up = $&drive
    let drive = v(upb)
    set drive_upb = $&drive
    let drive = v(dn)
    set drive_dn = $&drive
    let drive = v(dnb)
    set drive_dnb = $&drive

    ac dec 20 1k 1g
    let loop = -v(vidle) / v(inn)
    let mag = mag(loop)
    let phase = cph(loop)
    let vcp_v = mag * 0 + $point
    let state = mag * 0 + $state_index
    let dc_offset = mag * 0 + $offset
    let vdd_v = mag * 0 + $drive_vdd
    let up_v = mag * 0 + $drive_up
    let upb_v = mag * 0 + $drive_upb
    let dn_v = mag * 0 + $drive_dn
    let dnb_v = mag * 0 + $drive_dnb
    set point_tag = $&const.point_index
    set file = pm_{$point_tag}_{$state_index}.dat
    wrdata $file mag phase vcp_v state dc_offset vdd_v up_v upb_v dn_v dnb_v
  end
  setplot const
  let point_index = point_index + 1
end
.endc
.end
