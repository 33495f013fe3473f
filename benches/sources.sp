walltowall_cp sources: I_UP and I_DN over the VCP window
* ------------------------------------------------------------------------------
* sources.sp : static UP and DN currents swept over VCP
* ------------------------------------------------------------------------------
.include fixture.spice

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
Xreference  iref vdd                                            reference
Xbias       en   iref vbnc vbp vbpc ibuf rdy vdd 0                  cp_bias
Xcore       iref vbnc vbp vbpc up upb dn dnb vcp vidle upsum dnsum vdd 0  cp_core
Xtrim       t0 t1 t2 t3 t4 ts vbp iref upsum dnsum vdd 0         cp_trim
Xcode       t0 t1 t2 t3 t4 ts                                   untrimmed
Xbuffer     vcp  vidle vidle ibuf en rdy vdd 0                      cp_buffer
Cw_vidle    vidle 0 13.1f   ; VIDLE's wire in spice/cp_top_wires.spice

* ------------------------------------------------------------------------------
* Supply, enable and static steering (UP on first)
* ------------------------------------------------------------------------------
Vdd         vdd  0  {vdd}
Vmonitor    mon  0  {vdd}
Ven         en_s  0  {vdd}
Ren         en_s  en  200
Vup         up_s  0  {vdd}
Rup         up_s  up  200
Vupb        upb_s 0  0
Rupb        upb_s upb 200
Vdn         dn_s  0  0
Rdn         dn_s  dn  200
Vdnb        dnb_s 0  {vdd}
Rdnb        dnb_s dnb 200
Vcp         vcp  0  {vdd/2}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
let high = @vmonitor[dc]
let stop = high - 0.5
set high = $&high
set stop = $&stop

* UP into VCP, DN into the idle branch
dc vcp 0.5 $stop 0.01
let iup = i(vcp)

* DN from VCP, UP into the idle branch
alter vup dc=0
alter vupb dc=$high
alter vdn dc=$high
alter vdnb dc=0
dc vcp 0.5 $stop 0.01
let idn = -i(vcp)
let iup = dc1.iup
wrdata sources.dat iup idn
.endc
.end
