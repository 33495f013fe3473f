walltowall_cp model: PFD pulse widths at zero phase error
* ------------------------------------------------------------------------------
* pfd.sp : REF = FB, outputs loaded by the core's switch gates
* ------------------------------------------------------------------------------
.include ../fixture.spice

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
* The core, with its bias and buffer running, is the load that the PFD drives in
* the macro. Only the gate waveforms are read from this run.
Xreference  iref vdd                                            reference
Xpfd        ref  fb   en   up   upb  dn   dnb  vdd  0           pfd
Xbias       en   iref vbnc vbp  vbpc ibuf rdy vdd  0                cp_bias
Xcore       iref vbnc vbp  vbpc up   upb  dn   dnb  vcp  vidle upsum dnsum vdd 0  cp_core
Xtrim       t0 t1 t2 t3 t4 ts vbp iref upsum dnsum vdd 0          cp_trim
Xcode       t0 t1 t2 t3 t4 ts                                    untrimmed
Xbuffer     vcp  vidle vidle ibuf en rdy vdd 0                      cp_buffer

* wires of cp_top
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

.save v(ref) v(up) v(upb) v(dn) v(dnb)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.05n 280n
let ref = v(ref)
let up = v(up)
let upb = v(upb)
let dn = v(dn)
let dnb = v(dnb)
wrdata pfd.dat ref up upb dn dnb
.endc
.end
