walltowall_cp model: output noise current over the window
* ------------------------------------------------------------------------------
* noise.sp : UP = DN = 1, .noise at 1 MHz at five window points
* ------------------------------------------------------------------------------
.include ../fixture.spice

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
Xreference  iref vdd                                            reference
Xbias       en   iref vbnc vbp vbpc ibuf rdy vdd 0                  cp_bias
Xcore       iref vbnc vbp vbpc up upb dn dnb vcp vidle upsum dnsum vdd 0  cp_core
Xtrim       t0 t1 t2 t3 t4 ts vbp iref upsum dnsum vdd 0         cp_trim
Xcode       t0 t1 t2 t3 t4 ts                                   untrimmed
Xbuffer     vcp  vidle vidle ibuf en rdy vdd 0                      cp_buffer
Xwires      up upb dn dnb iref vbnc vbp vbpc ibuf vidle vcp en rdy upsum dnsum 0  cp_top_wires

* ------------------------------------------------------------------------------
* Supply, enable, steering and VCP
* ------------------------------------------------------------------------------
Vdd         vdd   0  {vdd}
Vmonitor    mon   0  {vdd}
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
let high = @vmonitor[dc]
let points = 0.5 + (high - 1.0) / 4 * vector(5)

foreach index 1 2 3 4 5
  let point = const.points[$index - 1]
  set point = $&point
  alter vcp dc=$point
  noise v(sense) vcp lin 1 1meg 1meg
  setplot noise1
  let density = onoise_spectrum
  echo "noise_point $point $&density"
  destroy all
end
.endc
.end
