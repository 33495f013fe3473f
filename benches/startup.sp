walltowall_cp startup: bias start-up after the supply ramp and after EN
* ------------------------------------------------------------------------------
* startup.sp : UP held on in one copy, DN held on in the other
* ------------------------------------------------------------------------------
.include fixture.spice

* ------------------------------------------------------------------------------
* Circuit, one copy a steering state
* ------------------------------------------------------------------------------
Xref_up     iref_up vdd                                                   reference_ramp
Xbias_up    en iref_up vbnc_up vbp_up vbpc_up ibuf_up rdy_up vdd 0               cp_bias
* the trim is left off the sum nodes: at code zero its legs are off
Xcore_up    iref_up vbnc_up vbp_up vbpc_up high low low high vcp_up vidle_up upsum_up dnsum_up vdd 0  cp_core
Xbuffer_up  vcp_up vidle_up vidle_up ibuf_up en rdy_up vdd 0                     cp_buffer
Cw_up       vidle_up 0 13.1f   ; VIDLE's wire in spice/cp_top_wires.spice
Xref_dn     iref_dn vdd                                                   reference_ramp
Xbias_dn    en iref_dn vbnc_dn vbp_dn vbpc_dn ibuf_dn rdy_dn vdd 0               cp_bias
Xcore_dn    iref_dn vbnc_dn vbp_dn vbpc_dn low high high low vcp_dn vidle_dn upsum_dn dnsum_dn vdd 0  cp_core
Xbuffer_dn  vcp_dn vidle_dn vidle_dn ibuf_dn en rdy_dn vdd 0                     cp_buffer
Cw_dn       vidle_dn 0 13.1f

* ------------------------------------------------------------------------------
* 1 us supply ramp, EN low from 12 us to 14 us
* ------------------------------------------------------------------------------
* Logic highs and the VCP source follow the supply ramp.
Vdd         vdd     0  pwl(0 0 1u {vdd})
Vhigh       high_s  0  pwl(0 0 1u {vdd})
Rhigh       high_s  high 200
Vlow        low_s   0  0
Rlow        low_s   low  200
Ven         en_s    0  pwl(0 0 1u {vdd} 12u {vdd} 12.0005u 0 14u 0 14.0005u {vdd})
Ren         en_s    en   200
Vcp_up      vcp_up  0  pwl(0 0 1u {vdd/2})
Vcp_dn      vcp_dn  0  pwl(0 0 1u {vdd/2})

.save v(vdd) v(en) i(vcp_up) i(vcp_dn) v(iref_up) v(iref_dn)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 5n 25u uic
let vdd = v(vdd)
let en = v(en)
let isrc = i(vcp_up)
let vbn = v(iref_up)
wrdata startup_up.dat vdd en isrc vbn
let isrc = -i(vcp_dn)
let vbn = v(iref_dn)
wrdata startup_dn.dat vdd en isrc vbn
.endc
.end
