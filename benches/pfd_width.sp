walltowall_cp pfd_width: UP and DN switch-gate pulse widths at zero phase error
* ------------------------------------------------------------------------------
* pfd_width.sp : REF = FB, pfd loaded by the core's switch gates
* ------------------------------------------------------------------------------
.include fixture.spice

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
Xreference  iref vdd                                            reference
Xpfd        ref  fb   en   up   upb  dn   dnb  vdd  0           pfd
Xbias       en   iref vbnc vbp  vbpc ibuf rdy vdd  0            cp_bias
Xcore       iref vbnc vbp  vbpc up   upb  dn   dnb  vcp  vidle upsum dnsum vdd 0  cp_core
Xtrim       t0 t1 t2 t3 t4 ts vbp iref upsum dnsum vdd 0        cp_trim
Xcode       t0 t1 t2 t3 t4 ts                                   untrimmed
Xbuffer     vcp  vidle vidle ibuf en rdy vdd 0                  cp_buffer
Xwires      up upb dn dnb iref vbnc vbp vbpc ibuf vidle vcp en rdy upsum dnsum 0  cp_top_wires

* ------------------------------------------------------------------------------
* Supply, enable, clocks and VCP
* ------------------------------------------------------------------------------
Vdd         vdd    0  {vdd}
Ven         en_s   0  {vdd}
Ren         en_s   en 200
Vref        ref_s  0  pulse(0 {vdd} 30n 0.5n 0.5n 24.5n 50n)
Rref        ref_s  ref 200
Vfb         fb_s   0  pulse(0 {vdd} 30n 0.5n 0.5n 24.5n 50n)
Rfb         fb_s   fb 200
Vcp         vcp    0  {vdd/2}

.save v(up) v(upb) v(dn) v(dnb)

.param vhalf={vdd/2}
.csparam vhalf={vhalf}

.control
option numdgt=10
tran 0.05n 280n

* UPB low turns the UP output switch on and DN high the DN one; three settled
* cycles from the third on
meas tran up3 trig v(upb) val=$&vhalf fall=3 targ v(upb) val=$&vhalf rise=3
meas tran up4 trig v(upb) val=$&vhalf fall=4 targ v(upb) val=$&vhalf rise=4
meas tran up5 trig v(upb) val=$&vhalf fall=5 targ v(upb) val=$&vhalf rise=5
meas tran dn3 trig v(dn) val=$&vhalf rise=3 targ v(dn) val=$&vhalf fall=3
meas tran dn4 trig v(dn) val=$&vhalf rise=4 targ v(dn) val=$&vhalf fall=4
meas tran dn5 trig v(dn) val=$&vhalf rise=5 targ v(dn) val=$&vhalf fall=5
let diff_ps = (up3 + up4 + up5 - dn3 - dn4 - dn5) / 3 * 1e12
let reset_ns = (up3 + up4 + up5 + dn3 + dn4 + dn5) / 6 * 1e9
print diff_ps reset_ns
.endc
.end
