* ------------------------------------------------------------------------------
* cp_top_wires.spice : wire loads between the blocks of cp_top
* ------------------------------------------------------------------------------

* Each load is the net's capacitance in the extraction of the drawn cp_top
* (signoff run signoff/cp_top.toml, 2026-12-23) less the blocks' own on that
* net, from each block's extraction in its own configuration. Coupling between
* two of these nets is counted on both, as a load to VSS.
.subckt cp_top_wires UP UPB DN DNB IREF VBNC VBP VBPC IBUF VIDLE VCP EN RDY UPSUM DNSUM VSS

* PFD outputs to the switch gates
Cw_up    UP    VSS  23.8f
Cw_upb   UPB   VSS  23.6f
Cw_dn    DN    VSS  26.9f
Cw_dnb   DNB   VSS  23.2f
* bias rails along the core
Cw_vbn   IREF  VSS  34.5f
Cw_vbnc  VBNC  VSS  15.1f
Cw_vbp   VBP   VSS  40.3f
Cw_vbpc  VBPC  VSS  17.9f
Cw_ibuf  IBUF  VSS  37.3f
* idle branch to the buffer, and VCP to the buffer input and the filter
Cw_vidle VIDLE VSS  13.1f
Cw_vcp   VCP   VSS  20.1f
Cw_en    EN    VSS  56.2f
Cw_rdy   RDY   VSS  51.6f
* sum nodes from the core to the trim's ports at its far end, 200 to 300 um
Cw_upsum UPSUM VSS  57.5f
Cw_dnsum DNSUM VSS  39.9f

.ends cp_top_wires
