* ------------------------------------------------------------------------------
* vco.spice : current-starved five-stage ring oscillator
* ------------------------------------------------------------------------------

.subckt vco VCP EN IREF CLK VDD VSS

* ------------------------------------------------------------------------------
* Enable inverter
* ------------------------------------------------------------------------------
XIEP   enb    EN    VDD  VDD  sg13_hv_pmos w=2u  l=0.5u ng=1
XIEN   enb    EN    VSS  VSS  sg13_hv_nmos w=1u  l=0.6u ng=1

* ------------------------------------------------------------------------------
* Offset current, 15 uA from IREF
* ------------------------------------------------------------------------------
* 16/2 and 8/2 are a tenth and a twentieth of the 160/2 replica. 15 uA puts
* f(0.5 V) at 73 MHz at tt and 94 MHz at the 3.0 V corners, where the smaller
* swing runs the ring faster.
XN0A   vbp    IREF  VSS  VSS  sg13_hv_nmos w=16u l=2u   ng=2
XN0B   vbp    IREF  VSS  VSS  sg13_hv_nmos w=8u  l=2u   ng=1

* ------------------------------------------------------------------------------
* Control current, (VCP - VGS) / 38 kOhm
* ------------------------------------------------------------------------------
* wide, so 1/gm stays small against the resistor at the hot corner
XNV    vbp    VCP   src  VSS  sg13_hv_nmos w=16u l=0.6u ng=2
* rppd 147 sq in three legs of 49 sq, 38 kOhm for 115 MHz/V at tt
XRV1   src    rs1   VSS       rppd         w=1u  l=49u
XRV2   rs1    rs2   VSS       rppd         w=1u  l=49u
XRV3   rs2    rfoot VSS       rppd         w=1u  l=49u
* opens the path with EN low, under 1 % of the resistor when on
XSV    rfoot  EN    VSS  VSS  sg13_hv_nmos w=10u l=0.6u ng=1

* ------------------------------------------------------------------------------
* Bias diodes
* ------------------------------------------------------------------------------
* Near VCP = VDD the drop across XPD leaves XNV no drain headroom, which
* bounds the top frequency.
XPD    vbp    vbp   VDD  VDD  sg13_hv_pmos w=8u  l=1u   ng=2
XPC    vbn    vbp   VDD  VDD  sg13_hv_pmos w=8u  l=1u   ng=2
XND    vbn    vbn   VSS  VSS  sg13_hv_nmos w=4u  l=1u   ng=1

* ------------------------------------------------------------------------------
* Ring, five starved inverters
* ------------------------------------------------------------------------------
* Each starving pair copies the diode current 1:1. The gates of the switching
* devices are most of each stage's load, so doubling them halves the frequency.
XSP1   ps1    vbp   VDD  VDD  sg13_hv_pmos w=8u  l=1u   ng=2
XMP1   ring2  ring1 ps1  VDD  sg13_hv_pmos w=2u  l=0.5u ng=1
XMN1   ring2  ring1 ns1  VSS  sg13_hv_nmos w=1u  l=0.6u ng=1
XSN1   ns1    vbn   VSS  VSS  sg13_hv_nmos w=4u  l=1u   ng=1

XSP2   ps2    vbp   VDD  VDD  sg13_hv_pmos w=8u  l=1u   ng=2
XMP2   ring3  ring2 ps2  VDD  sg13_hv_pmos w=2u  l=0.5u ng=1
XMN2   ring3  ring2 ns2  VSS  sg13_hv_nmos w=1u  l=0.6u ng=1
XSN2   ns2    vbn   VSS  VSS  sg13_hv_nmos w=4u  l=1u   ng=1

XSP3   ps3    vbp   VDD  VDD  sg13_hv_pmos w=8u  l=1u   ng=2
XMP3   ring4  ring3 ps3  VDD  sg13_hv_pmos w=2u  l=0.5u ng=1
XMN3   ring4  ring3 ns3  VSS  sg13_hv_nmos w=1u  l=0.6u ng=1
XSN3   ns3    vbn   VSS  VSS  sg13_hv_nmos w=4u  l=1u   ng=1

XSP4   ps4    vbp   VDD  VDD  sg13_hv_pmos w=8u  l=1u   ng=2
XMP4   ring5  ring4 ps4  VDD  sg13_hv_pmos w=2u  l=0.5u ng=1
XMN4   ring5  ring4 ns4  VSS  sg13_hv_nmos w=1u  l=0.6u ng=1
XSN4   ns4    vbn   VSS  VSS  sg13_hv_nmos w=4u  l=1u   ng=1

XSP5   ps5    vbp   VDD  VDD  sg13_hv_pmos w=8u  l=1u   ng=2
XMP5   ring1  ring5 ps5  VDD  sg13_hv_pmos w=2u  l=0.5u ng=1
XMN5   ring1  ring5 ns5  VSS  sg13_hv_nmos w=1u  l=0.6u ng=1
XSN5   ns5    vbn   VSS  VSS  sg13_hv_nmos w=4u  l=1u   ng=1

* ------------------------------------------------------------------------------
* Squaring stage
* ------------------------------------------------------------------------------
XQ1P   sq1    ring1 VDD  VDD  sg13_hv_pmos w=2u  l=0.5u ng=1
XQ1N   sq1    ring1 VSS  VSS  sg13_hv_nmos w=1u  l=0.6u ng=1
XQ2P   sq2    sq1   VDD  VDD  sg13_hv_pmos w=2u  l=0.5u ng=1
XQ2N   sq2    sq1   VSS  VSS  sg13_hv_nmos w=1u  l=0.6u ng=1
XQ3P   CLK    sq2   VDD  VDD  sg13_hv_pmos w=4u  l=0.5u ng=1
XQ3N   CLK    sq2   VSS  VSS  sg13_hv_nmos w=2u  l=0.6u ng=1

* ------------------------------------------------------------------------------
* Power-down pulls (EN low)
* ------------------------------------------------------------------------------
XOFP   vbp    EN    VDD  VDD  sg13_hv_pmos w=2u  l=0.5u ng=1
XOFN   vbn    enb   VSS  VSS  sg13_hv_nmos w=2u  l=0.6u ng=1
* With the starving devices off the other ring nodes float, so ring1 is held
* high to keep the squaring inverters out of their crossing current and CLK low.
XOFR   ring1  EN    VDD  VDD  sg13_hv_pmos w=1u  l=0.5u ng=1

.ends vco
