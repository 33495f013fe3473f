* ------------------------------------------------------------------------------
* divider.spice : divide-by-8 ripple counter for the feedback clock
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Toggle flip-flop
* ------------------------------------------------------------------------------

* The master is open while CK is low and the slave while CK is high. The
* master input must take Q, the slave latch node, and not QB or master_b: either
* of those closes a plain latch and the stage never toggles. EN low forces both
* NAND outputs high, which holds Q low at either CK level.
.subckt divider_tff CK EN Q QB VDD VSS

* local clock complement
Xck_p            ckb            CK             VDD            VDD  sg13_hv_pmos  w=2u    l=0.5u  ng=1
Xck_n            ckb            CK             VSS            VSS  sg13_hv_nmos  w=1u    l=0.6u  ng=1

* master input, toggle feedback from Q
Xmaster_in_p1    master_in_p    Q              VDD            VDD  sg13_hv_pmos  w=2u    l=0.5u  ng=1
Xmaster_in_p2    master         CK             master_in_p    VDD  sg13_hv_pmos  w=2u    l=0.5u  ng=1
Xmaster_in_n2    master         ckb            master_in_n    VSS  sg13_hv_nmos  w=1u    l=0.6u  ng=1
Xmaster_in_n1    master_in_n    Q              VSS            VSS  sg13_hv_nmos  w=1u    l=0.6u  ng=1

* master keeper
Xmaster_kp_p1    master_kp_p    master_b       VDD            VDD  sg13_hv_pmos  w=0.5u  l=0.5u  ng=1  ; keeper, min size
Xmaster_kp_p2    master         ckb            master_kp_p    VDD  sg13_hv_pmos  w=0.5u  l=0.5u  ng=1  ; keeper, min size
Xmaster_kp_n2    master         CK             master_kp_n    VSS  sg13_hv_nmos  w=0.5u  l=0.6u  ng=1  ; keeper, min size
Xmaster_kp_n1    master_kp_n    master_b       VSS            VSS  sg13_hv_nmos  w=0.5u  l=0.6u  ng=1  ; keeper, min size

* master gate, reset by EN
Xmaster_g_p1     master_b       master         VDD            VDD  sg13_hv_pmos  w=1u    l=0.5u  ng=1
Xmaster_g_p2     master_b       EN             VDD            VDD  sg13_hv_pmos  w=1u    l=0.5u  ng=1
Xmaster_g_n1     master_b       master         master_g_n     VSS  sg13_hv_nmos  w=1.5u  l=0.6u  ng=1
Xmaster_g_n2     master_g_n     EN             VSS            VSS  sg13_hv_nmos  w=1.5u  l=0.6u  ng=1

* slave input
Xslave_in_p1     slave_in_p     master_b       VDD            VDD  sg13_hv_pmos  w=2u    l=0.5u  ng=1
Xslave_in_p2     Q              ckb            slave_in_p     VDD  sg13_hv_pmos  w=2u    l=0.5u  ng=1
Xslave_in_n2     Q              CK             slave_in_n     VSS  sg13_hv_nmos  w=1u    l=0.6u  ng=1
Xslave_in_n1     slave_in_n     master_b       VSS            VSS  sg13_hv_nmos  w=1u    l=0.6u  ng=1

* slave keeper
Xslave_kp_p1     slave_kp_p     QB             VDD            VDD  sg13_hv_pmos  w=0.5u  l=0.5u  ng=1  ; keeper, min size
Xslave_kp_p2     Q              CK             slave_kp_p     VDD  sg13_hv_pmos  w=0.5u  l=0.5u  ng=1  ; keeper, min size
Xslave_kp_n2     Q              ckb            slave_kp_n     VSS  sg13_hv_nmos  w=0.5u  l=0.6u  ng=1  ; keeper, min size
Xslave_kp_n1     slave_kp_n     QB             VSS            VSS  sg13_hv_nmos  w=0.5u  l=0.6u  ng=1  ; keeper, min size

* slave gate, reset by EN
Xslave_g_p1      QB             Q              VDD            VDD  sg13_hv_pmos  w=2u    l=0.5u  ng=1  ; next stage clock
Xslave_g_p2      QB             EN             VDD            VDD  sg13_hv_pmos  w=2u    l=0.5u  ng=1  ; next stage clock
Xslave_g_n1      QB             Q              slave_g_n      VSS  sg13_hv_nmos  w=2u    l=0.6u  ng=1  ; next stage clock
Xslave_g_n2      slave_g_n      EN             VSS            VSS  sg13_hv_nmos  w=2u    l=0.6u  ng=1  ; next stage clock

.ends divider_tff

.subckt divider CLK EN FB VDD VSS

* ------------------------------------------------------------------------------
* Enable buffer
* ------------------------------------------------------------------------------

* complement, then the local enable for the reset gates
Xen_b_p          en_b           EN             VDD            VDD  sg13_hv_pmos  w=1u    l=0.5u  ng=1
Xen_b_n          en_b           EN             VSS            VSS  sg13_hv_nmos  w=0.5u  l=0.6u  ng=1
Xen_p            en             en_b           VDD            VDD  sg13_hv_pmos  w=2u    l=0.5u  ng=1  ; six NAND gates
Xen_n            en             en_b           VSS            VSS  sg13_hv_nmos  w=1u    l=0.6u  ng=1  ; six NAND gates

* ------------------------------------------------------------------------------
* Counter
* ------------------------------------------------------------------------------

* Each stage is clocked from the QB of the one before, so it toggles when that
* Q falls and the chain counts up from zero.
Xbit0            CLK            en             q0             qb0  VDD  VSS  divider_tff
Xbit1            qb0            en             q1             qb1  VDD  VSS  divider_tff
Xbit2            qb1            en             q2             qb2  VDD  VSS  divider_tff

* ------------------------------------------------------------------------------
* Output driver
* ------------------------------------------------------------------------------

Xfb_p            FB             qb2            VDD            VDD  sg13_hv_pmos  w=4u    l=0.5u  ng=1  ; detector input and 20 fF wire
Xfb_n            FB             qb2            VSS            VSS  sg13_hv_nmos  w=2u    l=0.6u  ng=1  ; detector input and 20 fF wire

.ends divider
