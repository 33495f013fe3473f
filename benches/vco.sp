walltowall_cp vco: frequency, gain, duty and supply of the ring with its divider
* ------------------------------------------------------------------------------
* vco.sp : VCP stepped behind the filter, the divider on CLK
* ------------------------------------------------------------------------------
.include fixture.spice

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
Xreference  iref vdd_bias                                   reference
Xbias       vdd_bias iref vbnc vbp vbpc ibuf rdy vdd_bias 0 cp_bias
Xcore       iref vbnc vbp  vbpc 0    vdd_bias 0  vdd_bias  held held upsum dnsum vdd_bias 0  cp_core
Vheld       held 0    {vdd/2}
Xvco        vcp  en   iref clk  vdd  0                      vco
Xdivider    clk  en   fb   vdd  0                           divider
Xload       fb   fbb  vdd_bias 0                            fb_input

* The bias and core set IREF as in the macro, enabled from the start so IREF
* has settled before the first point. The steering is idle, and the core's
* output and idle branch are held at mid-supply.

* the pfd's FB input inverter and the wire across the macro
.subckt fb_input FB FBB VDD VSS
Xp   FBB  FB  VDD  VDD  sg13_hv_pmos w=2u l=0.5u ng=1
Xn   FBB  FB  VSS  VSS  sg13_hv_nmos w=1u l=0.6u ng=1
Cw   FB   VSS 50f
.ends fb_input

* ------------------------------------------------------------------------------
* Supplies and enable
* ------------------------------------------------------------------------------
* Only the vco and divider draw from vdd.
Vdd         vdd      0  {vdd}
Vbias       vdd_bias 0  {vdd}
Ven         en_s     0  pwl(0 0 2n 0 2.2n {vdd})
Ren         en_s     en 200

* ------------------------------------------------------------------------------
* VCP behind the filter
* ------------------------------------------------------------------------------
* The integrating capacitor is a source here, so VCP settles through the zero
* resistor into the ripple capacitor (20 ns). Each point settles for 45 ns and
* is measured over the next 65 ns (the top point over 100 ns), where the
* marker holds the point's number; 65 ns holds three periods at 50 MHz.
Vset        vset     0  pwl(0 0.5
+                            110n 0.5 115n 0.9   220n 0.9 225n 1.2
+                            330n 1.2 335n 1.5   440n 1.5 445n 1.8
+                            550n 1.8 555n 2.1   660n 2.1 665n {vdd-0.5}
+                            770n {vdd-0.5} 775n {vdd})
Rzero       vset     vcp  10k
Cripple     vcp      0    2p
Vmark       mark     0  pwl(0 0
+                            45n 0  45.1n 1  110n 1  110.1n 0  155n 0  155.1n 2  220n 2  220.1n 0
+                            265n 0  265.1n 3  330n 3  330.1n 0  375n 0  375.1n 4  440n 4  440.1n 0
+                            485n 0  485.1n 5  550n 5  550.1n 0  595n 0  595.1n 6  660n 6  660.1n 0
+                            705n 0  705.1n 7  770n 7  770.1n 0  815n 0  815.1n 8  915n 8)

.save v(vcp) v(clk) v(fb) i(vdd) v(mark)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 50p 915n
let vcp = v(vcp)
let clk = v(clk)
let fb = v(fb)
let idd = -i(vdd)
let mark = v(mark)
wrdata vco.dat vcp clk fb idd mark
.endc
.end
