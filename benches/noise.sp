walltowall_cp noise: output noise current with both sources on
* ------------------------------------------------------------------------------
* noise.sp : UP = DN = 1, VCP held at VDD/2, .noise at 1 MHz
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
* Supply, enable, steering and VCP
* ------------------------------------------------------------------------------
Vdd         vdd   0  {vdd}
Ven         en_s  0  {vdd}
Ren         en_s  en 200
Vup         up_s  0  {vdd}
Rup         up_s  up 200
Vupb        upb_s 0  0
Rupb        upb_s upb 200
Vdn         dn_s  0  {vdd}
Rdn         dn_s  dn 200
Vdnb        dnb_s 0  0
Rdnb        dnb_s dnb 200
Vcp         vcp   0  dc {vdd/2} ac 1

* The current in Vcp reads out as a voltage, 1 V per A, for .noise.
Hsense      sense 0  Vcp 1

* KLU gives wrong .noise results, so the sparse solver runs here.
.options sparse

.control
noise v(sense) vcp lin 1 1meg 1meg
setplot noise1
let density = onoise_spectrum * 1e12
echo "in_1mhz_pa = $&density"
.endc
.end
