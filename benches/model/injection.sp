walltowall_cp model: charge injected by equal UP and DN pulses
* ------------------------------------------------------------------------------
* injection.sp : core driven by equal pulses, VCP held at five window points
* ------------------------------------------------------------------------------
.include ../fixture.spice

* Set by the model bench from the PFD run: the 50 % width of both output-switch
* pulses, the 0 to 100 % ramp of every edge, and where the idle-switch signals
* switch against the output-switch signals of their side.
.param width=1.35n
+ upb_on_ramp=0.3n upb_off_ramp=0.3n dn_on_ramp=0.3n dn_off_ramp=0.3n
+ up_on_ramp=0.3n up_off_ramp=0.3n dnb_on_ramp=0.3n dnb_off_ramp=0.3n
+ up_lead=0 up_lag=0 dnb_lead=0 dnb_lag=0

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
Xreference  iref vdd                                            reference
Xbias       en   iref vbnc vbp  vbpc ibuf rdy vdd  0                cp_bias
Xcore       iref vbnc vbp  vbpc up   upb  dn   dnb  vcp  vidle upsum dnsum vdd 0  cp_core
Xtrim       t0 t1 t2 t3 t4 ts vbp iref upsum dnsum vdd 0          cp_trim
Xcode       t0 t1 t2 t3 t4 ts                                    untrimmed
Xbuffer     vcp  vidle vidle ibuf en rdy vdd 0                      cp_buffer

* wires of cp_top
Xwires      up upb dn dnb iref vbnc vbp vbpc ibuf vidle vcp en rdy upsum dnsum 0  cp_top_wires

* ------------------------------------------------------------------------------
* Supply, enable, pulses and VCP
* ------------------------------------------------------------------------------
Vdd         vdd    0  {vdd}
Vmonitor    mon    0  {vdd}
Ven         en_s   0  {vdd}
Ren         en_s   en 200

* UPB low and DN high, of one width, start at 31 ns and repeat at 50 ns, as the
* PFD's would; UP and DNB keep the PFD's offsets from them.
Vupb        upb_s  0  pulse({vdd} 0 {31n - upb_on_ramp / 2} {upb_on_ramp} {upb_off_ramp}
+                     {width - (upb_on_ramp + upb_off_ramp) / 2} 50n)
Rupb        upb_s  upb 200
Vup         up_s   0  pulse(0 {vdd} {31n + up_lead - up_on_ramp / 2} {up_on_ramp} {up_off_ramp}
+                     {width + up_lag - up_lead - (up_on_ramp + up_off_ramp) / 2} 50n)
Rup         up_s   up  200
Vdn         dn_s   0  pulse(0 {vdd} {31n - dn_on_ramp / 2} {dn_on_ramp} {dn_off_ramp}
+                     {width - (dn_on_ramp + dn_off_ramp) / 2} 50n)
Rdn         dn_s   dn  200
Vdnb        dnb_s  0  pulse({vdd} 0 {31n + dnb_lead - dnb_on_ramp / 2} {dnb_on_ramp} {dnb_off_ramp}
+                     {width + dnb_lag - dnb_lead - (dnb_on_ramp + dnb_off_ramp) / 2} 50n)
Rdnb        dnb_s  dnb 200

* marks the cycles, as REF does in the macro
Vmark       mark   0  pulse(0 {vdd} 30n 0.5n 0.5n 24.5n 50n)
Vcp         vcp    0  {vdd/2}

.save v(mark) i(vcp)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
let high = @vmonitor[dc]
let points = 0.5 + (high - 1.0) / 4 * vector(5)

* 0.5 V, then four equal steps to VDD-0.5 V
foreach index 1 2 3 4 5
  let point = const.points[$index - 1]
  set point = $&point
  alter vcp dc=$point
  tran 0.2n 330n
  let mark = v(mark)
  let icp = i(vcp)
  set file = injection_{$index}.dat
  wrdata $file mark icp
end
.endc
.end
