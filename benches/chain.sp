walltowall_cp chain: charge per cycle over phase error
* ------------------------------------------------------------------------------
* chain.sp : phase steps at VCP 0.5 V, VDD-0.5 V (held) and VDD/2 (free)
* ------------------------------------------------------------------------------
.include fixture.spice
.include chain_clocks.spice
.include ../spice/cp_top.spice

* ------------------------------------------------------------------------------
* Three macros, one a VCP point
* ------------------------------------------------------------------------------
Xclock_low   ref_low  fb_low                          clock_main
Xclock_high  ref_high fb_high                         clock_main
Xclock_mid   ref_mid  fb_mid                          clock_fine
Xref_low     iref_low  vdd                            reference
Xref_high    iref_high vdd                            reference
Xref_mid     iref_mid  vdd                            reference
Xlow         ref_low  fb_low  en iref_low  vcp_low  vdd 0   cp_top
Xhigh        ref_high fb_high en iref_high vcp_high vdd 0   cp_top
Xmid         ref_mid  fb_mid  en iref_mid  vcp_mid  vdd 0   cp_top

* ------------------------------------------------------------------------------
* Supply, enable and the held VCP points
* ------------------------------------------------------------------------------
Vdd          vdd      0  {vdd}
Ven          en_s     0  {vdd}
Ren          en_s     en 200
Vlow         vcp_low  0  0.5
Vhigh        vcp_high 0  {vdd-0.5}

* free filter starts at VDD/2
.param vstart={vdd/2}
.csparam vstart={vstart}
.ic v(vcp_mid)={vstart} v(xmid.xfilter.nz)={vstart}

.save v(ref_low) v(fb_low) v(ref_high) v(fb_high) v(ref_mid) v(fb_mid) i(vlow) i(vhigh) v(vcp_mid)
.save v(xmid.xfilter.nz)
.save @c.xmid.xfilter.xci1.c1[i] @c.xmid.xfilter.xci2.c1[i] @c.xmid.xfilter.xci3.c1[i]
.save @c.xmid.xfilter.xci4.c1[i] @c.xmid.xfilter.xcs.c1[i]

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.1n 1330n

* charge into VCP, from the holding sources and the filter capacitors
let ref = v(ref_low)
let fb = v(fb_low)
let icp = i(vlow)
wrdata chain_low.dat ref fb icp
let ref = v(ref_high)
let fb = v(fb_high)
let icp = i(vhigh)
wrdata chain_high.dat ref fb icp
let ref = v(ref_mid)
let fb = v(fb_mid)
let icp = @c.xmid.xfilter.xci1.c1[i] + @c.xmid.xfilter.xci2.c1[i] + @c.xmid.xfilter.xci3.c1[i] + @c.xmid.xfilter.xci4.c1[i] + @c.xmid.xfilter.xcs.c1[i]

* A failed operating point drops the .ic values, so the start is written for the check.
let vcp = v(vcp_mid)
let nz = v(xmid.xfilter.nz)
let vset = vstart + 0 * vcp
wrdata chain_mid.dat ref fb icp vcp nz vset
.endc
.end
