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
* source current on VCP. RDY rises once XTP has charged XTC past the inverter
* threshold, 0.3 to 0.9 us after EN over the corners. XTP runs from enb, not from
* the bias: a timer on VBP closed a loop through the VBN clamp below, and the
* operating point then failed at slow_cold.
* 0.5/30 at full gate drive, 0.8 to 2.5 uA over the corners
XTP    tmr    enb   VDD  VDD  sg13_hv_pmos w=0.5u l=30u ng=1
* 0.4 pF; the bias has settled within 0.2 us of EN with the clamp
XTC    tmr    VSS         cap_cmim     w=16.3u l=16.3u
* empties the timer within 10 ns of EN falling, so each enable counts from zero
XTR    tmr    enb   VSS  VSS  sg13_hv_nmos w=2u  l=0.6u ng=1
* squares the slow ramp; long NMOS keeps the crossing current to a few uA
XTIP   tmb    tmr   VDD  VDD  sg13_hv_pmos w=1u  l=0.5u ng=1
XTIN   tmb    tmr   VSS  VSS  sg13_hv_nmos w=1u  l=2u   ng=1
XRDP   RDY    tmb   VDD  VDD  sg13_hv_pmos w=2u  l=0.5u ng=1
XRDN   RDY    tmb   VSS  VSS  sg13_hv_nmos w=1u  l=0.6u ng=1

* ------------------------------------------------------------------------------
* Start-up clamp on VBN
* ------------------------------------------------------------------------------
* Until VBNC forms, the replica cascode is off and IREF alone charges VBN, which
* ran to 1.27 V at slow; the sinks then overdrive VBNC and VBPC, and the cascode
* source nodes on the VCP side carry the excess onto VCP. A diode of one eighth
* of the replica takes IREF until RDY, so VBN stays near its settled value.
XSD    VBN    sg    VSS  VSS  sg13_hv_nmos w=20u l=2u   ng=2
* sg follows VBN while the timer runs and is grounded once RDY is up
XSG    sg     tmb   VBN  VSS  sg13_hv_nmos w=1u  l=0.6u ng=1
XSQ    sg     RDY   VSS  VSS  sg13_hv_nmos w=1u  l=0.6u ng=1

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
