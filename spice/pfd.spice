* ------------------------------------------------------------------------------
* pfd.spice : tristate phase-frequency detector
* ------------------------------------------------------------------------------

.subckt pfd REF FB EN UP UPB DN DNB VDD VSS

* ------------------------------------------------------------------------------
* UP flip-flop
* ------------------------------------------------------------------------------

* input inverter
Xup_in_p         refb           REF            VDD            VDD  sg13_hv_pmos  w=2u    l=0.5u  ng=1  ; light load on 200 Ohm source
Xup_in_n         refb           REF            VSS            VSS  sg13_hv_nmos  w=1u    l=0.6u  ng=1  ; light load on 200 Ohm source

* edge gate and arm latch
Xup_edge_p1      up_edge        refb           VDD            VDD  sg13_hv_pmos  w=1.5u  l=0.5u  ng=1  ; min logic
Xup_edge_p2      up_edge        up_qb          VDD            VDD  sg13_hv_pmos  w=1.5u  l=0.5u  ng=1  ; min logic
Xup_edge_n1      up_edge        refb           up_edge_stack  VSS  sg13_hv_nmos  w=1.5u  l=0.6u  ng=1  ; min logic
Xup_edge_n2      up_edge_stack  up_qb          VSS            VSS  sg13_hv_nmos  w=1.5u  l=0.6u  ng=1  ; min logic
Xup_arm_p1       up_arm         up_edge        VDD            VDD  sg13_hv_pmos  w=1.5u  l=0.5u  ng=1  ; latch, min logic
Xup_arm_p2       up_arm         up_clr         VDD            VDD  sg13_hv_pmos  w=1.5u  l=0.5u  ng=1  ; latch, min logic
Xup_arm_n1       up_arm         up_edge        up_arm_stack   VSS  sg13_hv_nmos  w=1.5u  l=0.6u  ng=1  ; latch, min logic
Xup_arm_n2       up_arm_stack   up_clr         VSS            VSS  sg13_hv_nmos  w=1.5u  l=0.6u  ng=1  ; latch, min logic
Xup_clr_p1       up_clr         up_arm         VDD            VDD  sg13_hv_pmos  w=1.5u  l=0.5u  ng=1  ; latch, min logic
Xup_clr_p2       up_clr         rstb           VDD            VDD  sg13_hv_pmos  w=1.5u  l=0.5u  ng=1  ; latch, min logic
Xup_clr_n1       up_clr         up_arm         up_clr_stack   VSS  sg13_hv_nmos  w=1.5u  l=0.6u  ng=1  ; latch, min logic
Xup_clr_n2       up_clr_stack   rstb           VSS            VSS  sg13_hv_nmos  w=1.5u  l=0.6u  ng=1  ; latch, min logic

* output gate, qb low while pulse is asserted
Xup_q_p1         up_qb          up_edge        VDD            VDD  sg13_hv_pmos  w=2u    l=0.5u  ng=1  ; reset pull-up
Xup_q_p2         up_qb          up_arm         VDD            VDD  sg13_hv_pmos  w=2u    l=0.5u  ng=1  ; reset pull-up
Xup_q_p3         up_qb          rstb           VDD            VDD  sg13_hv_pmos  w=2u    l=0.5u  ng=1  ; reset pull-up
Xup_q_n1         up_qb          up_edge        up_qb_stack1   VSS  sg13_hv_nmos  w=3u    l=0.6u  ng=1  ; 3-stack, widened for set delay
Xup_q_n2         up_qb_stack1   up_arm         up_qb_stack2   VSS  sg13_hv_nmos  w=3u    l=0.6u  ng=1  ; 3-stack, widened for set delay
Xup_q_n3         up_qb_stack2   rstb           VSS            VSS  sg13_hv_nmos  w=3u    l=0.6u  ng=1  ; 3-stack, widened for set delay

* ------------------------------------------------------------------------------
* DN flip-flop
* ------------------------------------------------------------------------------

* input inverter
Xdn_in_p         fbb            FB             VDD            VDD  sg13_hv_pmos  w=2u    l=0.5u  ng=1  ; light load on 200 Ohm source
Xdn_in_n         fbb            FB             VSS            VSS  sg13_hv_nmos  w=1u    l=0.6u  ng=1  ; light load on 200 Ohm source

* edge gate and arm latch
Xdn_edge_p1      dn_edge        fbb            VDD            VDD  sg13_hv_pmos  w=1.5u  l=0.5u  ng=1  ; min logic
Xdn_edge_p2      dn_edge        dn_qb          VDD            VDD  sg13_hv_pmos  w=1.5u  l=0.5u  ng=1  ; min logic
Xdn_edge_n1      dn_edge        fbb            dn_edge_stack  VSS  sg13_hv_nmos  w=1.5u  l=0.6u  ng=1  ; min logic
Xdn_edge_n2      dn_edge_stack  dn_qb          VSS            VSS  sg13_hv_nmos  w=1.5u  l=0.6u  ng=1  ; min logic
Xdn_arm_p1       dn_arm         dn_edge        VDD            VDD  sg13_hv_pmos  w=1.5u  l=0.5u  ng=1  ; latch, min logic
Xdn_arm_p2       dn_arm         dn_clr         VDD            VDD  sg13_hv_pmos  w=1.5u  l=0.5u  ng=1  ; latch, min logic
Xdn_arm_n1       dn_arm         dn_edge        dn_arm_stack   VSS  sg13_hv_nmos  w=1.5u  l=0.6u  ng=1  ; latch, min logic
Xdn_arm_n2       dn_arm_stack   dn_clr         VSS            VSS  sg13_hv_nmos  w=1.5u  l=0.6u  ng=1  ; latch, min logic
Xdn_clr_p1       dn_clr         dn_arm         VDD            VDD  sg13_hv_pmos  w=1.5u  l=0.5u  ng=1  ; latch, min logic
Xdn_clr_p2       dn_clr         rstb           VDD            VDD  sg13_hv_pmos  w=1.5u  l=0.5u  ng=1  ; latch, min logic
Xdn_clr_n1       dn_clr         dn_arm         dn_clr_stack   VSS  sg13_hv_nmos  w=1.5u  l=0.6u  ng=1  ; latch, min logic
Xdn_clr_n2       dn_clr_stack   rstb           VSS            VSS  sg13_hv_nmos  w=1.5u  l=0.6u  ng=1  ; latch, min logic

* output gate, qb low while pulse is asserted
Xdn_q_p1         dn_qb          dn_edge        VDD            VDD  sg13_hv_pmos  w=2u    l=0.5u  ng=1  ; reset pull-up
Xdn_q_p2         dn_qb          dn_arm         VDD            VDD  sg13_hv_pmos  w=2u    l=0.5u  ng=1  ; reset pull-up
Xdn_q_p3         dn_qb          rstb           VDD            VDD  sg13_hv_pmos  w=2u    l=0.5u  ng=1  ; reset pull-up
Xdn_q_n1         dn_qb          dn_edge        dn_qb_stack1   VSS  sg13_hv_nmos  w=3u    l=0.6u  ng=1  ; 3-stack, widened for set delay
Xdn_q_n2         dn_qb_stack1   dn_arm         dn_qb_stack2   VSS  sg13_hv_nmos  w=3u    l=0.6u  ng=1  ; 3-stack, widened for set delay
Xdn_q_n3         dn_qb_stack2   rstb           VSS            VSS  sg13_hv_nmos  w=3u    l=0.6u  ng=1  ; 3-stack, widened for set delay

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------

* detect taps
* Private taps keep the detect gate kickback off qb. Driven from qb directly, the
* kick lands at a time set by the phase error and bends the UP-DN width difference.
Xup_det_p        up_det         up_qb          VDD            VDD  sg13_hv_pmos  w=1u    l=0.5u  ng=1  ; min load on qb
Xup_det_n        up_det         up_qb          VSS            VSS  sg13_hv_nmos  w=0.5u  l=0.6u  ng=1  ; min load on qb
Xdn_det_p        dn_det         dn_qb          VDD            VDD  sg13_hv_pmos  w=1u    l=0.5u  ng=1  ; min load on qb
Xdn_det_n        dn_det         dn_qb          VSS            VSS  sg13_hv_nmos  w=0.5u  l=0.6u  ng=1  ; min load on qb

* both set, or EN low
Xrst_both_p1     both_b         up_det         VDD            VDD  sg13_hv_pmos  w=1.5u  l=0.5u  ng=1  ; min logic
Xrst_both_p2     both_b         dn_det         VDD            VDD  sg13_hv_pmos  w=1.5u  l=0.5u  ng=1  ; min logic
Xrst_both_n1     both_b         up_det         both_b_stack   VSS  sg13_hv_nmos  w=1.5u  l=0.6u  ng=1  ; min logic
Xrst_both_n2     both_b_stack   dn_det         VSS            VSS  sg13_hv_nmos  w=1.5u  l=0.6u  ng=1  ; min logic
Xrst_en_p1       rst0           both_b         VDD            VDD  sg13_hv_pmos  w=3u    l=0.5u  ng=1  ; charges the reset RC
Xrst_en_p2       rst0           EN             VDD            VDD  sg13_hv_pmos  w=3u    l=0.5u  ng=1  ; charges the reset RC
Xrst_en_n1       rst0           both_b         rst0_stack     VSS  sg13_hv_nmos  w=1.5u  l=0.6u  ng=1  ; min logic, EN low holds reset
Xrst_en_n2       rst0_stack     EN             VSS            VSS  sg13_hv_nmos  w=1.5u  l=0.6u  ng=1  ; min logic, EN low holds reset

* reset delay
* An rppd into a MIM sets most of the reset pulse. Its RC spreads about 1.5 times
* from fast to slow, where a starved gate spread 2.3 times, so the pulse at slow
* is shorter for the same pulse at fast.
Xrst_r           rst0           rst_rc         VSS            rppd          w=0.5u  l=15u         ; 8 kOhm
Xrst_c           rst_rc         VSS            cap_cmim      w=2u    l=2u                        ; 6 fF
Xrst_drv_p       rstb           rst_rc         VDD            VDD  sg13_hv_pmos  w=5u    l=0.5u  ng=1  ; 16 latch gates and the axis wire
Xrst_drv_n       rstb           rst_rc         VSS            VSS  sg13_hv_nmos  w=4u    l=0.6u  ng=1  ; 16 latch gates and the axis wire

* ------------------------------------------------------------------------------
* UP and UPB drivers
* ------------------------------------------------------------------------------

* buffer
Xup_buf_p        up_q           up_qb          VDD            VDD  sg13_hv_pmos  w=4u    l=0.5u  ng=1  ; keeps branch load off qb
Xup_buf_n        up_q           up_qb          VSS            VSS  sg13_hv_nmos  w=2u    l=0.6u  ng=1  ; keeps branch load off qb

* split, pass gate matches the inverter delay
Xup_t1_n         up_t1          VDD            up_q           VSS  sg13_hv_nmos  w=1.5u  l=0.6u  ng=1  ; sized against c1 inverter
Xup_t1_p         up_t1          VSS            up_q           VDD  sg13_hv_pmos  w=3u    l=0.5u  ng=1  ; sized against c1 inverter
Xup_c1_p         up_c1          up_q           VDD            VDD  sg13_hv_pmos  w=3u    l=0.5u  ng=1  ; sized against pass gate
Xup_c1_n         up_c1          up_q           VSS            VSS  sg13_hv_nmos  w=1.5u  l=0.6u  ng=1  ; sized against pass gate

* predrivers
Xup_t2_p         up_t2          up_t1          VDD            VDD  sg13_hv_pmos  w=10u   l=0.5u  ng=2  ; fanout 4 into output stage
Xup_t2_n         up_t2          up_t1          VSS            VSS  sg13_hv_nmos  w=3.5u  l=0.6u  ng=1  ; fanout 4 into output stage
Xup_c2_p         up_c2          up_c1          VDD            VDD  sg13_hv_pmos  w=10u   l=0.5u  ng=2  ; fanout 4 into output stage
Xup_c2_n         up_c2          up_c1          VSS            VSS  sg13_hv_nmos  w=3.5u  l=0.6u  ng=1  ; fanout 4 into output stage
Xup_kt_p         up_c2          up_t2          VDD            VDD  sg13_hv_pmos  w=1u    l=0.5u  ng=1  ; weak, aligns predriver edges
Xup_kt_n         up_c2          up_t2          VSS            VSS  sg13_hv_nmos  w=0.5u  l=0.6u  ng=1  ; weak, aligns predriver edges
Xup_kc_p         up_t2          up_c2          VDD            VDD  sg13_hv_pmos  w=1u    l=0.5u  ng=1  ; weak, aligns predriver edges
Xup_kc_n         up_t2          up_c2          VSS            VSS  sg13_hv_nmos  w=0.5u  l=0.6u  ng=1  ; weak, aligns predriver edges

* output stage
* UP and UPB drive PMOS switch gates, DN and DNB drive NMOS ones. The P-heavy ratio and
* the cross-couple below center the UP-DN width difference across corners.
Xup_t3_p         UP             up_t2          VDD            VDD  sg13_hv_pmos  w=36u   l=0.5u  ng=4  ; 0.12 pF switch gate, edge under 0.3 ns
Xup_t3_n         UP             up_t2          VSS            VSS  sg13_hv_nmos  w=8u    l=0.6u  ng=1  ; P/N ratio trims UP-DN width
Xup_c3_p         UPB            up_c2          VDD            VDD  sg13_hv_pmos  w=36u   l=0.5u  ng=4  ; 0.12 pF switch gate, edge under 0.3 ns
Xup_c3_n         UPB            up_c2          VSS            VSS  sg13_hv_nmos  w=12.7u l=0.6u  ng=2  ; earlier UPB fall centres the net charge

* output cross-couple
Xup_k3t_p        UPB            UP             VDD            VDD  sg13_hv_pmos  w=27u   l=0.5u  ng=4  ; holds true and complement crossing at mid-supply
Xup_k3t_n        UPB            UP             VSS            VSS  sg13_hv_nmos  w=10u   l=0.6u  ng=2  ; holds true and complement crossing at mid-supply
Xup_k3c_p        UP             UPB            VDD            VDD  sg13_hv_pmos  w=27u   l=0.5u  ng=4  ; holds true and complement crossing at mid-supply
Xup_k3c_n        UP             UPB            VSS            VSS  sg13_hv_nmos  w=10u   l=0.6u  ng=2  ; holds true and complement crossing at mid-supply

* ------------------------------------------------------------------------------
* DN and DNB drivers
* ------------------------------------------------------------------------------

* buffer
Xdn_buf_p        dn_q           dn_qb          VDD            VDD  sg13_hv_pmos  w=4u    l=0.5u  ng=1  ; keeps branch load off qb
Xdn_buf_n        dn_q           dn_qb          VSS            VSS  sg13_hv_nmos  w=2u    l=0.6u  ng=1  ; keeps branch load off qb

* split, pass gate matches the inverter delay
Xdn_t1_n         dn_t1          VDD            dn_q           VSS  sg13_hv_nmos  w=1.5u  l=0.6u  ng=1  ; sized against c1 inverter
Xdn_t1_p         dn_t1          VSS            dn_q           VDD  sg13_hv_pmos  w=3u    l=0.5u  ng=1  ; sized against c1 inverter
Xdn_c1_p         dn_c1          dn_q           VDD            VDD  sg13_hv_pmos  w=3u    l=0.5u  ng=1  ; sized against pass gate
Xdn_c1_n         dn_c1          dn_q           VSS            VSS  sg13_hv_nmos  w=1.5u  l=0.6u  ng=1  ; sized against pass gate

* predrivers
Xdn_t2_p         dn_t2          dn_t1          VDD            VDD  sg13_hv_pmos  w=10u   l=0.5u  ng=2  ; fanout 4 into output stage
Xdn_t2_n         dn_t2          dn_t1          VSS            VSS  sg13_hv_nmos  w=3.5u  l=0.6u  ng=1  ; fanout 4 into output stage
Xdn_c2_p         dn_c2          dn_c1          VDD            VDD  sg13_hv_pmos  w=10u   l=0.5u  ng=2  ; fanout 4 into output stage
Xdn_c2_n         dn_c2          dn_c1          VSS            VSS  sg13_hv_nmos  w=3.5u  l=0.6u  ng=1  ; fanout 4 into output stage
Xdn_kt_p         dn_c2          dn_t2          VDD            VDD  sg13_hv_pmos  w=1u    l=0.5u  ng=1  ; weak, aligns predriver edges
Xdn_kt_n         dn_c2          dn_t2          VSS            VSS  sg13_hv_nmos  w=0.5u  l=0.6u  ng=1  ; weak, aligns predriver edges
Xdn_kc_p         dn_t2          dn_c2          VDD            VDD  sg13_hv_pmos  w=1u    l=0.5u  ng=1  ; weak, aligns predriver edges
Xdn_kc_n         dn_t2          dn_c2          VSS            VSS  sg13_hv_nmos  w=0.5u  l=0.6u  ng=1  ; weak, aligns predriver edges

* output stage
* UP and UPB drive PMOS switch gates, DN and DNB drive NMOS ones. The P-heavy ratio and
* the cross-couple below center the UP-DN width difference across corners.
Xdn_t3_p         DN             dn_t2          VDD            VDD  sg13_hv_pmos  w=36u   l=0.5u  ng=4  ; 0.12 pF switch gate, edge under 0.3 ns
Xdn_t3_n         DN             dn_t2          VSS            VSS  sg13_hv_nmos  w=8u    l=0.6u  ng=1  ; P/N ratio trims UP-DN width
Xdn_c3_p         DNB            dn_c2          VDD            VDD  sg13_hv_pmos  w=36u   l=0.5u  ng=4  ; 0.12 pF switch gate, edge under 0.3 ns
Xdn_c3_n         DNB            dn_c2          VSS            VSS  sg13_hv_nmos  w=8u    l=0.6u  ng=1  ; P/N ratio trims UP-DN width

* output cross-couple
Xdn_k3t_p        DNB            DN             VDD            VDD  sg13_hv_pmos  w=27u   l=0.5u  ng=4  ; holds true and complement crossing at mid-supply
Xdn_k3t_n        DNB            DN             VSS            VSS  sg13_hv_nmos  w=10u   l=0.6u  ng=2  ; holds true and complement crossing at mid-supply
Xdn_k3c_p        DN             DNB            VDD            VDD  sg13_hv_pmos  w=27u   l=0.5u  ng=4  ; holds true and complement crossing at mid-supply
Xdn_k3c_n        DN             DNB            VSS            VSS  sg13_hv_nmos  w=10u   l=0.6u  ng=2  ; holds true and complement crossing at mid-supply

.ends pfd
