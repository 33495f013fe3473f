* ------------------------------------------------------------------------------
* cp_core.spice : cascode UP source and DN sink with steering
* ------------------------------------------------------------------------------

.subckt cp_core VBN VBNC VBP VBPC UP UPB DN DNB VCP VIDLE UPSUM DNSUM VDD VSS

* ------------------------------------------------------------------------------
* NMOS replica stack (IREF enters at VBN)
* ------------------------------------------------------------------------------
* bottom units: 4 x 40/2, 320 um2 for sigma(Vt) 0.4 mV; L=2 for output resistance
XNRB1  nrb    VBN   VSS  VSS  sg13_hv_nmos w=40u  l=2u   ng=4
XNRB2  nrb    VBN   VSS  VSS  sg13_hv_nmos w=40u  l=2u   ng=4
XNRB3  nrb    VBN   VSS  VSS  sg13_hv_nmos w=40u  l=2u   ng=4
XNRB4  nrb    VBN   VSS  VSS  sg13_hv_nmos w=40u  l=2u   ng=4
* always-on twin of the DN steering switch, so VDS(bottom) matches
XNRS   nrs    VDD   nrb  VSS  sg13_hv_nmos w=8u   l=0.6u ng=1
* cascode as in the output branch; its drain is the mirror's gate (wide swing)
* 80/1: L=1 for output resistance, W keeps VDSAT near 0.2 V for the 0.5 V window edge
XNRC   VBN    VBNC  nrs  VSS  sg13_hv_nmos w=80u  l=1u   ng=8

* ------------------------------------------------------------------------------
* NMOS copy stack into the PMOS replica
* ------------------------------------------------------------------------------
XNCB1  ncb    VBN   VSS  VSS  sg13_hv_nmos w=40u  l=2u   ng=4
XNCB2  ncb    VBN   VSS  VSS  sg13_hv_nmos w=40u  l=2u   ng=4
XNCB3  ncb    VBN   VSS  VSS  sg13_hv_nmos w=40u  l=2u   ng=4
XNCB4  ncb    VBN   VSS  VSS  sg13_hv_nmos w=40u  l=2u   ng=4
XNCS   ncs    VDD   ncb  VSS  sg13_hv_nmos w=8u   l=0.6u ng=1
XNCC   ncd    VBNC  ncs  VSS  sg13_hv_nmos w=80u  l=1u   ng=8
* Drops the copy drain from VBP to about mid-window, so the copy carries the
* current that the DN sink gives at VDD/2 (0.9 V at 100 uA, 34 sq of rppd)
XNCR   VBP    ncd   VSS       rppd         w=1u   l=34u

* ------------------------------------------------------------------------------
* PMOS replica stack
* ------------------------------------------------------------------------------
* bottom units: 4 x 60/1, 240 um2 for sigma(Vt) 0.3 mV
XPRB1  prb    VBP   VDD  VDD  sg13_hv_pmos w=60u  l=1u   ng=6
XPRB2  prb    VBP   VDD  VDD  sg13_hv_pmos w=60u  l=1u   ng=6
XPRB3  prb    VBP   VDD  VDD  sg13_hv_pmos w=60u  l=1u   ng=6
XPRB4  prb    VBP   VDD  VDD  sg13_hv_pmos w=60u  l=1u   ng=6
* always-on twin of the UP steering switch
XPRS   prs    VSS   prb  VDD  sg13_hv_pmos w=20u  l=0.5u ng=2
XPRC   VBP    VBPC  prs  VDD  sg13_hv_pmos w=120u l=0.5u ng=12

* ------------------------------------------------------------------------------
* UP source
* ------------------------------------------------------------------------------
XPOB1  UPSUM  VBP   VDD  VDD  sg13_hv_pmos w=60u  l=1u   ng=6
XPOB2  UPSUM  VBP   VDD  VDD  sg13_hv_pmos w=60u  l=1u   ng=6
XPOB3  UPSUM  VBP   VDD  VDD  sg13_hv_pmos w=60u  l=1u   ng=6
XPOB4  UPSUM  VBP   VDD  VDD  sg13_hv_pmos w=60u  l=1u   ng=6
* steering switches: small, since channel charge lands on VCP at turn-off;
* 50 to 80 mV drop is paid for in headroom and copied by the replica
XPSO   pso    UPB   UPSUM VDD  sg13_hv_pmos w=20u  l=0.5u ng=2
XPSI   psi    UP    UPSUM VDD  sg13_hv_pmos w=20u  l=0.5u ng=2
* half-size dummies on the cascode sides, driven in antiphase, cancel the switch
* charge and gate feedthrough there; at UPSUM the two switches cancel each other
XPDO   pso    UP    pso  VDD  sg13_hv_pmos w=10u  l=0.5u ng=1
XPDI   psi    UPB   psi  VDD  sg13_hv_pmos w=10u  l=0.5u ng=1
* cascodes: small source-node capacitance, each pulse adds its C x swing
XPCO   VCP    VBPC  pso  VDD  sg13_hv_pmos w=120u l=0.5u ng=12
XPCI   VIDLE  VBPC  psi  VDD  sg13_hv_pmos w=120u l=0.5u ng=12

* ------------------------------------------------------------------------------
* DN sink
* ------------------------------------------------------------------------------
XNOB1  DNSUM  VBN   VSS  VSS  sg13_hv_nmos w=40u  l=2u   ng=4
XNOB2  DNSUM  VBN   VSS  VSS  sg13_hv_nmos w=40u  l=2u   ng=4
XNOB3  DNSUM  VBN   VSS  VSS  sg13_hv_nmos w=40u  l=2u   ng=4
XNOB4  DNSUM  VBN   VSS  VSS  sg13_hv_nmos w=40u  l=2u   ng=4
XNSO   nso    DN    DNSUM VSS  sg13_hv_nmos w=8u   l=0.6u ng=1
XNSI   nsi    DNB   DNSUM VSS  sg13_hv_nmos w=8u   l=0.6u ng=1
XNDO   nso    DNB   nso  VSS  sg13_hv_nmos w=4u   l=0.6u ng=1
XNDI   nsi    DN    nsi  VSS  sg13_hv_nmos w=4u   l=0.6u ng=1
XNCO   VCP    VBNC  nso  VSS  sg13_hv_nmos w=80u  l=1u   ng=8
XNCI   VIDLE  VBNC  nsi  VSS  sg13_hv_nmos w=80u  l=1u   ng=8

* The drawn core has no estimated wire loads, because its extracted netlist carries them.

.ends cp_core
