* ------------------------------------------------------------------------------
* pll_top.spice : 160 MHz main-clock PLL around the macro
* ------------------------------------------------------------------------------

* VCP is brought out for test only and must stay unloaded in use, because
* 1 pF on it costs about 3.5 degrees of phase margin.
.subckt pll_top REF EN IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TSIGN CLK VCP VDD VSS

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
Xmacro   REF  FB   EN   IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TSIGN VCP VDD VSS  cp_top
Xvco     VCP  EN   IREF CLK  VDD  VSS                                       vco
Xdivider CLK  EN   FB   VDD  VSS                                            divider

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
Xwires   CLK  FB   VCP  IREF VSS                                            pll_wires

.ends pll_top

* The vco and divider sit in the macro cell's free strip on its VCP side, so CLK
* and VCP run a few tens of um. FB and IREF cross the cell to the detector and
* the bias on the far side, about 450 um of Metal3 at 0.1 fF/um.
.subckt pll_wires CLK FB VCP IREF VSS
Cclk   CLK   VSS  10f
Cfb    FB    VSS  50f
Cvcp   VCP   VSS  5f
Ciref  IREF  VSS  50f
.ends pll_wires
