walltowall_cp routes: gm/I of the bottom devices for the source-route error
* ------------------------------------------------------------------------------
* routes.sp : bottom-device gm/I from a small step of the reference
* ------------------------------------------------------------------------------
.include fixture.spice

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
Xreference  iref vdd                                            reference
Xbias       en   iref vbnc vbp vbpc ibuf rdy vdd 0                  cp_bias
* the trim is left off the sum nodes: at code zero its legs are off
Xcore       iref vbnc vbp vbpc up upb dn dnb vcp vidle upsum dnsum vdd 0  cp_core
Xbuffer     vcp  vidle vidle ibuf en rdy vdd 0                      cp_buffer
Cw_vidle    vidle 0 13.1f   ; VIDLE's wire in spice/cp_top_wires.spice

* ------------------------------------------------------------------------------
* Supply, enable, static steering (UP on first), reference step
* ------------------------------------------------------------------------------
Vdd         vdd   0  {vdd}
Vmonitor    mon   0  {vdd}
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
Vcp         vcp   0  {vdd/2}
Istep       vdd   iref dc 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
let high = @vmonitor[dc]
set high = $&high

* UP into VCP
dc istep -1u 1u 0.5u
let iup = i(vcp)
let vbp = v(vbp)

* DN from VCP
alter vup dc=0
alter vupb dc=$high
alter vdn dc=$high
alter vdnb dc=0
dc istep -1u 1u 0.5u
let idn = -i(vcp)
let vbn = v(iref)
let iup = dc1.iup
let vbp = dc1.vbp
wrdata routes.dat iup vbp idn vbn
.endc
.end
