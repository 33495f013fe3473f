* ------------------------------------------------------------------------------
* cp_trim.spice : binary-weighted UP/DN mismatch trim
* ------------------------------------------------------------------------------

.subckt cp_trim TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TSIGN VBP VBN UPSUM DNSUM VDD VSS

* ------------------------------------------------------------------------------
* Code inverters
* ------------------------------------------------------------------------------
XIP0    t0b    TRIM0  VDD   VDD  sg13_hv_pmos w=1.5u  l=0.5u  ng=1
XIN0    t0b    TRIM0  VSS   VSS  sg13_hv_nmos w=1u    l=0.6u  ng=1
XIP1    t1b    TRIM1  VDD   VDD  sg13_hv_pmos w=1.5u  l=0.5u  ng=1
XIN1    t1b    TRIM1  VSS   VSS  sg13_hv_nmos w=1u    l=0.6u  ng=1
XIP2    t2b    TRIM2  VDD   VDD  sg13_hv_pmos w=1.5u  l=0.5u  ng=1
XIN2    t2b    TRIM2  VSS   VSS  sg13_hv_nmos w=1u    l=0.6u  ng=1
XIP3    t3b    TRIM3  VDD   VDD  sg13_hv_pmos w=1.5u  l=0.5u  ng=1
XIN3    t3b    TRIM3  VSS   VSS  sg13_hv_nmos w=1u    l=0.6u  ng=1
XIP4    t4b    TRIM4  VDD   VDD  sg13_hv_pmos w=1.5u  l=0.5u  ng=1
XIN4    t4b    TRIM4  VSS   VSS  sg13_hv_nmos w=1u    l=0.6u  ng=1
XIPS    tsb    TSIGN  VDD   VDD  sg13_hv_pmos w=1.5u  l=0.5u  ng=1
XINS    tsb    TSIGN  VSS   VSS  sg13_hv_nmos w=1u    l=0.6u  ng=1

* ------------------------------------------------------------------------------
* UP legs, 0.125 % of ICP a unit
* ------------------------------------------------------------------------------
* 1/3 tracks the 60/1 bottom units within 3 % over the corners and -40 to 125 C;
* its VSD is the bottom devices' 0.25 V
* leg 0, 1 unit
XPU0_1  pl0    VBP    VDD   VDD  sg13_hv_pmos w=1u    l=3u    ng=1
XPS0    pc     t0b    pl0   VDD  sg13_hv_pmos w=2u    l=0.5u  ng=1
* leg 1, 2 units
XPU1_1  pl1    VBP    VDD   VDD  sg13_hv_pmos w=1u    l=3u    ng=1
XPU1_2  pl1    VBP    VDD   VDD  sg13_hv_pmos w=1u    l=3u    ng=1
XPS1    pc     t1b    pl1   VDD  sg13_hv_pmos w=2u    l=0.5u  ng=1
* leg 2, 4 units
XPU2_1  pl2    VBP    VDD   VDD  sg13_hv_pmos w=1u    l=3u    ng=1
XPU2_2  pl2    VBP    VDD   VDD  sg13_hv_pmos w=1u    l=3u    ng=1
XPU2_3  pl2    VBP    VDD   VDD  sg13_hv_pmos w=1u    l=3u    ng=1
XPU2_4  pl2    VBP    VDD   VDD  sg13_hv_pmos w=1u    l=3u    ng=1
XPS2    pc     t2b    pl2   VDD  sg13_hv_pmos w=2u    l=0.5u  ng=1
* leg 3, 8 units
XPU3_1  pl3    VBP    VDD   VDD  sg13_hv_pmos w=1u    l=3u    ng=1
XPU3_2  pl3    VBP    VDD   VDD  sg13_hv_pmos w=1u    l=3u    ng=1
XPU3_3  pl3    VBP    VDD   VDD  sg13_hv_pmos w=1u    l=3u    ng=1
XPU3_4  pl3    VBP    VDD   VDD  sg13_hv_pmos w=1u    l=3u    ng=1
XPU3_5  pl3    VBP    VDD   VDD  sg13_hv_pmos w=1u    l=3u    ng=1
XPU3_6  pl3    VBP    VDD   VDD  sg13_hv_pmos w=1u    l=3u    ng=1
XPU3_7  pl3    VBP    VDD   VDD  sg13_hv_pmos w=1u    l=3u    ng=1
XPU3_8  pl3    VBP    VDD   VDD  sg13_hv_pmos w=1u    l=3u    ng=1
XPS3    pc     t3b    pl3   VDD  sg13_hv_pmos w=2u    l=0.5u  ng=1
* leg 4, 16 units
XPU4_1  pl4    VBP    VDD   VDD  sg13_hv_pmos w=1u    l=3u    ng=1
XPU4_2  pl4    VBP    VDD   VDD  sg13_hv_pmos w=1u    l=3u    ng=1
XPU4_3  pl4    VBP    VDD   VDD  sg13_hv_pmos w=1u    l=3u    ng=1
XPU4_4  pl4    VBP    VDD   VDD  sg13_hv_pmos w=1u    l=3u    ng=1
XPU4_5  pl4    VBP    VDD   VDD  sg13_hv_pmos w=1u    l=3u    ng=1
XPU4_6  pl4    VBP    VDD   VDD  sg13_hv_pmos w=1u    l=3u    ng=1
XPU4_7  pl4    VBP    VDD   VDD  sg13_hv_pmos w=1u    l=3u    ng=1
XPU4_8  pl4    VBP    VDD   VDD  sg13_hv_pmos w=1u    l=3u    ng=1
XPU4_9  pl4    VBP    VDD   VDD  sg13_hv_pmos w=1u    l=3u    ng=1
XPU4_10 pl4    VBP    VDD   VDD  sg13_hv_pmos w=1u    l=3u    ng=1
XPU4_11 pl4    VBP    VDD   VDD  sg13_hv_pmos w=1u    l=3u    ng=1
XPU4_12 pl4    VBP    VDD   VDD  sg13_hv_pmos w=1u    l=3u    ng=1
XPU4_13 pl4    VBP    VDD   VDD  sg13_hv_pmos w=1u    l=3u    ng=1
XPU4_14 pl4    VBP    VDD   VDD  sg13_hv_pmos w=1u    l=3u    ng=1
XPU4_15 pl4    VBP    VDD   VDD  sg13_hv_pmos w=1u    l=3u    ng=1
XPU4_16 pl4    VBP    VDD   VDD  sg13_hv_pmos w=1u    l=3u    ng=1
XPS4    pc     t4b    pl4   VDD  sg13_hv_pmos w=2u    l=0.5u  ng=1
* TSIGN high gives the legs to UPSUM
XPSS    UPSUM  tsb    pc    VDD  sg13_hv_pmos w=2u    l=0.5u  ng=1

* ------------------------------------------------------------------------------
* DN legs, 0.125 % of ICP a unit
* ------------------------------------------------------------------------------
* 0.4/4.4 tracks the 40/2 bottom units within 3 % over the corners; longer or
* wider units fall in other model bins and drift by 6 to 10 %
* leg 0, 1 unit
XNU0_1  nl0    VBN    VSS   VSS  sg13_hv_nmos w=0.4u  l=4.4u  ng=1
XNS0    nc     TRIM0  nl0   VSS  sg13_hv_nmos w=1u    l=0.6u  ng=1
* leg 1, 2 units
XNU1_1  nl1    VBN    VSS   VSS  sg13_hv_nmos w=0.4u  l=4.4u  ng=1
XNU1_2  nl1    VBN    VSS   VSS  sg13_hv_nmos w=0.4u  l=4.4u  ng=1
XNS1    nc     TRIM1  nl1   VSS  sg13_hv_nmos w=1u    l=0.6u  ng=1
* leg 2, 4 units
XNU2_1  nl2    VBN    VSS   VSS  sg13_hv_nmos w=0.4u  l=4.4u  ng=1
XNU2_2  nl2    VBN    VSS   VSS  sg13_hv_nmos w=0.4u  l=4.4u  ng=1
XNU2_3  nl2    VBN    VSS   VSS  sg13_hv_nmos w=0.4u  l=4.4u  ng=1
XNU2_4  nl2    VBN    VSS   VSS  sg13_hv_nmos w=0.4u  l=4.4u  ng=1
XNS2    nc     TRIM2  nl2   VSS  sg13_hv_nmos w=1u    l=0.6u  ng=1
* leg 3, 8 units
XNU3_1  nl3    VBN    VSS   VSS  sg13_hv_nmos w=0.4u  l=4.4u  ng=1
XNU3_2  nl3    VBN    VSS   VSS  sg13_hv_nmos w=0.4u  l=4.4u  ng=1
XNU3_3  nl3    VBN    VSS   VSS  sg13_hv_nmos w=0.4u  l=4.4u  ng=1
XNU3_4  nl3    VBN    VSS   VSS  sg13_hv_nmos w=0.4u  l=4.4u  ng=1
XNU3_5  nl3    VBN    VSS   VSS  sg13_hv_nmos w=0.4u  l=4.4u  ng=1
XNU3_6  nl3    VBN    VSS   VSS  sg13_hv_nmos w=0.4u  l=4.4u  ng=1
XNU3_7  nl3    VBN    VSS   VSS  sg13_hv_nmos w=0.4u  l=4.4u  ng=1
XNU3_8  nl3    VBN    VSS   VSS  sg13_hv_nmos w=0.4u  l=4.4u  ng=1
XNS3    nc     TRIM3  nl3   VSS  sg13_hv_nmos w=1u    l=0.6u  ng=1
* leg 4, 16 units
XNU4_1  nl4    VBN    VSS   VSS  sg13_hv_nmos w=0.4u  l=4.4u  ng=1
XNU4_2  nl4    VBN    VSS   VSS  sg13_hv_nmos w=0.4u  l=4.4u  ng=1
XNU4_3  nl4    VBN    VSS   VSS  sg13_hv_nmos w=0.4u  l=4.4u  ng=1
XNU4_4  nl4    VBN    VSS   VSS  sg13_hv_nmos w=0.4u  l=4.4u  ng=1
XNU4_5  nl4    VBN    VSS   VSS  sg13_hv_nmos w=0.4u  l=4.4u  ng=1
XNU4_6  nl4    VBN    VSS   VSS  sg13_hv_nmos w=0.4u  l=4.4u  ng=1
XNU4_7  nl4    VBN    VSS   VSS  sg13_hv_nmos w=0.4u  l=4.4u  ng=1
XNU4_8  nl4    VBN    VSS   VSS  sg13_hv_nmos w=0.4u  l=4.4u  ng=1
XNU4_9  nl4    VBN    VSS   VSS  sg13_hv_nmos w=0.4u  l=4.4u  ng=1
XNU4_10 nl4    VBN    VSS   VSS  sg13_hv_nmos w=0.4u  l=4.4u  ng=1
XNU4_11 nl4    VBN    VSS   VSS  sg13_hv_nmos w=0.4u  l=4.4u  ng=1
XNU4_12 nl4    VBN    VSS   VSS  sg13_hv_nmos w=0.4u  l=4.4u  ng=1
XNU4_13 nl4    VBN    VSS   VSS  sg13_hv_nmos w=0.4u  l=4.4u  ng=1
XNU4_14 nl4    VBN    VSS   VSS  sg13_hv_nmos w=0.4u  l=4.4u  ng=1
XNU4_15 nl4    VBN    VSS   VSS  sg13_hv_nmos w=0.4u  l=4.4u  ng=1
XNU4_16 nl4    VBN    VSS   VSS  sg13_hv_nmos w=0.4u  l=4.4u  ng=1
XNS4    nc     TRIM4  nl4   VSS  sg13_hv_nmos w=1u    l=0.6u  ng=1
* TSIGN low gives the legs to DNSUM
XNSS    DNSUM  tsb    nc    VSS  sg13_hv_nmos w=1u    l=0.6u  ng=1

.ends cp_trim
