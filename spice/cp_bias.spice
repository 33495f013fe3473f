* ------------------------------------------------------------------------------
* cp_bias.spice : cascode-gate generators, buffer bias, power-down, ready timer
* ------------------------------------------------------------------------------

.subckt cp_bias EN VBN VBNC VBP VBPC IBUF RDY VDD VSS

* ------------------------------------------------------------------------------
* Enable inverter
* ------------------------------------------------------------------------------
XIEP   enb    EN    VDD  VDD  sg13_hv_pmos w=2u  l=0.5u ng=1
XIEN   enb    EN    VSS  VSS  sg13_hv_nmos w=1u  l=0.6u ng=1

* ------------------------------------------------------------------------------
* Sinks mirrored from VBN, 10 uA each
* ------------------------------------------------------------------------------
* 16/2 is a tenth of the 160/2 output bottom device
XNA    pd     VBN   VSS  VSS  sg13_hv_nmos w=16u l=2u   ng=2
XNB    VBPC   VBN   VSS  VSS  sg13_hv_nmos w=16u l=2u   ng=2
XNI    IBUF   VBN   VSS  VSS  sg13_hv_nmos w=16u l=2u   ng=2

* ------------------------------------------------------------------------------
* PMOS mirror for the NMOS cascode generator
* ------------------------------------------------------------------------------
XPD    pd     pd    VDD  VDD  sg13_hv_pmos w=16u l=1u   ng=2
XPB    VBNC   pd    VDD  VDD  sg13_hv_pmos w=16u l=1u   ng=2

* ------------------------------------------------------------------------------
* NMOS cascode gate: VGS(cascode) + 10 uA x 24.7 kOhm
* ------------------------------------------------------------------------------
* a tenth of the 80/1 cascode, so VGS tracks it over corners
XMCN   VBNC   VBNC  nx   VSS  sg13_hv_nmos w=8u  l=1u   ng=1
* 0.25 V sets VDS of every NMOS bottom device; rppd 96 sq
XRN    nx     VSS   VSS       rppd         w=1u  l=96u

* ------------------------------------------------------------------------------
* PMOS cascode gate: VSG(cascode) + 10 uA x 24.7 kOhm
* ------------------------------------------------------------------------------
XRP    VDD    px    VSS       rppd         w=1u  l=96u
* a tenth of the 120/0.5 cascode
XMCP   VBPC   VBPC  px   VDD  sg13_hv_pmos w=12u l=0.5u ng=2

* ------------------------------------------------------------------------------
* Power-down pulls (EN low)
* ------------------------------------------------------------------------------
* VBN pull sinks all of IREF, so IREF rests near 0 V while disabled
XOFN   VBN    enb   VSS  VSS  sg13_hv_nmos w=10u l=0.6u ng=1
XOFC   VBNC   enb   VSS  VSS  sg13_hv_nmos w=2u  l=0.6u ng=1
XOFP   VBP    EN    VDD  VDD  sg13_hv_pmos w=4u  l=0.5u ng=1
XOFQ   VBPC   EN    VDD  VDD  sg13_hv_pmos w=4u  l=0.5u ng=1
XOFD   pd     EN    VDD  VDD  sg13_hv_pmos w=2u  l=0.5u ng=1

* ------------------------------------------------------------------------------
* Ready timer (RDY holds the detector in reset while the bias settles)
* ------------------------------------------------------------------------------
* The rails overshoot for about 100 ns after EN rises (VBN runs ahead of the
* cascode gate it sets), and a steering pulse in that time puts the unsettled
* source current on VCP. RDY rises once a copy of the UP source current has
* charged XTC past the inverter threshold, about 0.4 us after VBP forms, so the
* delay follows the bias.
* 1/120 of the UP bottom units, about 0.8 uA; its gate is a few fF on VBP
XTP    tmr    VBP   VDD  VDD  sg13_hv_pmos w=2u  l=1u   ng=1
* 0.2 pF, 0.4 us at 0.8 uA to the inverter threshold
XTC    tmr    VSS         cap_cmim     w=11.5u l=11.5u
* empties the timer within 10 ns of EN falling, so each enable counts from zero
XTR    tmr    enb   VSS  VSS  sg13_hv_nmos w=2u  l=0.6u ng=1
* squares the slow ramp; long NMOS keeps the crossing current to a few uA
XTIP   tmb    tmr   VDD  VDD  sg13_hv_pmos w=1u  l=0.5u ng=1
XTIN   tmb    tmr   VSS  VSS  sg13_hv_nmos w=1u  l=2u   ng=1
XRDP   RDY    tmb   VDD  VDD  sg13_hv_pmos w=2u  l=0.5u ng=1
XRDN   RDY    tmb   VSS  VSS  sg13_hv_nmos w=1u  l=0.6u ng=1

* ------------------------------------------------------------------------------
* Rail decoupling
* ------------------------------------------------------------------------------
* Steering glitches couple into the shared rails (DN into VBN, then through the
* copy stack into VBP), so the gain at one step size depends on the other side.
* 2 pF each.
XCDN   VBN    VSS         cap_cmim     w=36.5u l=36.5u
XCDC   VBNC   VSS         cap_cmim     w=36.5u l=36.5u
XCDP   VBP    VDD         cap_cmim     w=36.5u l=36.5u
XCDQ   VBPC   VDD         cap_cmim     w=36.5u l=36.5u

* The extraction of the drawn layout replaces the estimated wire loads.

.ends cp_bias
