* ------------------------------------------------------------------------------
* cp_buffer.spice : rail-to-rail follower holding VIDLE at VCP
* ------------------------------------------------------------------------------

.subckt cp_buffer INP INN OUT IBUF EN RDY VDD VSS

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

* EN inverter
XMP_INV   ENB   EN    VDD   VDD   sg13_hv_pmos  w=1u    l=0.5u  ng=1   ; logic, min width
XMN_INV   ENB   EN    VSS   VSS   sg13_hv_nmos  w=1u    l=0.6u  ng=1   ; logic, min width

* off clamps
XMP_OFFB  IBUF  EN    VDD   VDD   sg13_hv_pmos  w=1u    l=0.5u  ng=1   ; holds the 10 uA sink if left on
XMP_OFFC  PCAS  EN    VDD   VDD   sg13_hv_pmos  w=1u    l=0.5u  ng=1   ; leakage only
XMN_OFFB  NBIAS ENB   VSS   VSS   sg13_hv_nmos  w=1u    l=0.6u  ng=1   ; leakage only
XMN_OFFC  NCAS  ENB   VSS   VSS   sg13_hv_nmos  w=1u    l=0.6u  ng=1   ; leakage only
* Driver gate is grounded too, so OUT floats instead of sinking.
XMN_OFFX  GATE  ENB   VSS   VSS   sg13_hv_nmos  w=1u    l=0.6u  ng=1   ; small, keeps GATE cap low

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* PMOS reference
XMP_REF   IBUF  IBUF  VDD   VDD   sg13_hv_pmos  w=2.5u  l=0.5u  ng=1   ; 10 uA unit, 0.25 V Vdsat

* NMOS reference
XMP_NB    NBIAS IBUF  VDD   VDD   sg13_hv_pmos  w=2.5u  l=0.5u  ng=1   ; 1 unit, 10 uA
XMN_NB    NBIAS NBIAS VSS   VSS   sg13_hv_nmos  w=2u    l=1u    ng=1   ; 10 uA NMOS unit, long for CLM

* NMOS cascode gate
XMP_NC    NCAS  IBUF  VDD   VDD   sg13_hv_pmos  w=2.5u  l=0.5u  ng=1   ; 1 unit, 10 uA
XMN_NC    NCAS  NCAS  VSS   VSS   sg13_hv_nmos  w=1u    l=2u    ng=1   ; weak diode, 0.3 V to 0.45 V on the mirror

* PMOS cascode gate
XMN_PC    PCAS  NBIAS VSS   VSS   sg13_hv_nmos  w=2u    l=1u    ng=1   ; 1 unit, 10 uA
XMP_PC    PCAS  PCAS  VDD   VDD   sg13_hv_pmos  w=2u    l=2u    ng=1   ; weak diode, 0.45 V to 0.5 V on the sources

* ------------------------------------------------------------------------------
* Reference input filter
* ------------------------------------------------------------------------------
* When the buffer comes back after EN, its tails move and couple about 70 fC
* through the input gates; straight onto VCP the 2 pF ripple capacitor turns
* that into 25 mV. Behind 50 kOhm and 1 pF it reaches VCP over 60 ns, through
* the filter's zero resistor into its 20 pF. XS_IN grounds the capacitor only
* until RDY rises: left on VSS it took 15 % of the charge of a 5 ns step on the
* free filter. Off, it floats behind its bottom plate's few fF.
XR_IN     INP   INF   VSS   rppd      w=0.5u  l=96u   b=0              ; 192 sq, 50 kOhm
XC_IN     INF   CIB         cap_cmim  w=25.8u  l=25.8u                 ; 1 pF, bottom plate switched
XS_IN     CIB   RDYB  VSS   VSS   sg13_hv_nmos  w=2u    l=0.6u  ng=1   ; on while the bias settles
XMP_RI    RDYB  RDY   VDD   VDD   sg13_hv_pmos  w=1u    l=0.5u  ng=1   ; logic, min width
XMN_RI    RDYB  RDY   VSS   VSS   sg13_hv_nmos  w=1u    l=0.6u  ng=1   ; logic, min width

* ------------------------------------------------------------------------------
* Input pairs
* ------------------------------------------------------------------------------

* tails
XMP_TAIL  PTAIL IBUF  VDD   VDD   sg13_hv_pmos  w=5u    l=0.5u  ng=2   ; 2 units, 20 uA
XMN_TAIL  NTAIL NBIAS VSS   VSS   sg13_hv_nmos  w=4u    l=1u    ng=2   ; 2 units, 20 uA

* NMOS pair, on above about 1.3 V
* INP drives the GATE side of the summing stage, which makes it the
* non-inverting input through the inverting driver.
XMN_INN   FTA   INN   NTAIL VSS   sg13_hv_nmos  w=20u   l=0.6u  ng=2   ; near weak inversion for gm
XMN_INP   FTB   INF   NTAIL VSS   sg13_hv_nmos  w=20u   l=0.6u  ng=2   ; near weak inversion for gm

* PMOS pair, on below about VDD - 1.2 V
XMP_INN   FBA   INN   PTAIL VDD   sg13_hv_pmos  w=80u   l=0.5u  ng=8   ; wide to match NMOS pair gm
XMP_INP   FBB   INF   PTAIL VDD   sg13_hv_pmos  w=80u   l=0.5u  ng=8   ; wide to match NMOS pair gm

* ------------------------------------------------------------------------------
* Folded cascode summing stage
* ------------------------------------------------------------------------------

* top sources
XMP_SA    FTA   IBUF  VDD   VDD   sg13_hv_pmos  w=7.5u  l=0.5u  ng=3   ; 3 units, 30 uA, above the NMOS tail
XMP_SB    FTB   IBUF  VDD   VDD   sg13_hv_pmos  w=7.5u  l=0.5u  ng=3   ; 3 units, 30 uA, above the NMOS tail

* top cascodes
XMP_CA    MIRR  PCAS  FTA   VDD   sg13_hv_pmos  w=10u   l=0.5u  ng=2   ; fold pole above 600 MHz
XMP_CB    GATE  PCAS  FTB   VDD   sg13_hv_pmos  w=10u   l=0.5u  ng=2   ; fold pole above 600 MHz

* bottom mirror, low-voltage cascode
XMN_CA    MIRR  NCAS  FBA   VSS   sg13_hv_nmos  w=16u   l=0.6u  ng=4   ; wide, FBA carries the PMOS pair drain cap
XMN_CB    GATE  NCAS  FBB   VSS   sg13_hv_nmos  w=16u   l=0.6u  ng=4   ; wide, FBB carries the PMOS pair drain cap
XMN_MA    FBA   MIRR  VSS   VSS   sg13_hv_nmos  w=8u    l=1u    ng=2   ; 20 uA to 40 uA, 0.2 V Vdsat
XMN_MB    FBB   MIRR  VSS   VSS   sg13_hv_nmos  w=8u    l=1u    ng=2   ; 20 uA to 40 uA, 0.2 V Vdsat

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------

* Class-A source. OUT sources the DN sink's 100 uA while UP alone steers to
* VCP, so 300 uA keeps XMN_OUT at 200 uA or more, and its pole with it.
XMP_OUT   OUT   IBUF  VDD   VDD   sg13_hv_pmos  w=75u   l=0.5u  ng=15  ; 30 units, saturated at OUT = VDD - 0.5 V
XMN_OUT   OUT   GATE  VSS   VSS   sg13_hv_nmos  w=80u   l=0.6u  ng=8   ; 200 uA to 400 uA, gm sets the second pole

* Miller network
* The MIM bottom plate goes on OUT, where its substrate cap does no harm.
XR_Z      GATE  ZERO  VSS   rppd      w=1u   l=5u   b=0               ; 1.4 kOhm, LHP zero near the output pole
XC_C      ZERO  OUT         cap_cmim  w=21.6u  l=21.6u                 ; 0.7 pF, 29 MHz UGB on one pair at slow

* ------------------------------------------------------------------------------
* Output reservoir
* ------------------------------------------------------------------------------

* Holds VIDLE while one source steers alone: 100 uA for 1 ns moves it 0.1 V,
* and the DN idle cascode carries that dip into its bottom node.
XC_OUT    OUT   VSS         cap_cmim  w=25.8u  l=25.8u                 ; 1 pF

* Wire loads come from the extraction of the drawn layout.

.ends cp_buffer
