walltowall_cp disable: VCP current and supply current with EN low
* ------------------------------------------------------------------------------
* disable.sp : EN falls, REF leads FB by 5 ns, VCP held at both window ends
* ------------------------------------------------------------------------------
.include fixture.spice
.include ../spice/cp_top.spice

* ------------------------------------------------------------------------------
* Two macros, one a window end; the references have a supply of their own
* ------------------------------------------------------------------------------
Xref_low    iref_low  vref                         reference
Xref_high   iref_high vref                         reference
Xlow        ref fb en iref_low t0 t1 t2 t3 t4 ts  vcp_low  vdd 0   cp_top
Xhigh       ref fb en iref_high t0 t1 t2 t3 t4 ts vcp_high vdd 0   cp_top
Xcode       t0 t1 t2 t3 t4 ts                                      untrimmed

* ------------------------------------------------------------------------------
* Supplies, EN low, clocks and the held VCP points
* ------------------------------------------------------------------------------
Vdd         vdd      0  {vdd}
Vref        vref     0  {vdd}
* EN falls before the first clock edge. The macro starts from its enabled
* operating point, since with EN low from the start the floating cascode and
* idle nodes leave ngspice no operating point at the cold corners.
Ven         en_s     0  pwl(0 {vdd} 20n {vdd} 20.5n 0)
Ren         en_s     en 200
Vclock_ref  ref_s    0  pulse(0 {vdd} 30n 0.5n 0.5n 24.5n 50n)
Rclock_ref  ref_s    ref 200
Vclock_fb   fb_s     0  pulse(0 {vdd} 35n 0.5n 0.5n 24.5n 50n)
Rclock_fb   fb_s     fb 200
Vlow        vcp_low  0  0.5
Vhigh       vcp_high 0  {vdd-0.5}

.save v(ref) i(vlow) i(vhigh) i(vdd)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
* The print step also caps the time step; at 0.5 ns the figures read as at 0.1 ns.
tran 0.5n 630n

* VCP currents of both copies; supply current of both macros, halved
let ref = v(ref)
let ilow = i(vlow)
let ihigh = i(vhigh)
let idd = -i(vdd) / 2
wrdata disable.dat ref ilow ihigh idd
.endc
.end
