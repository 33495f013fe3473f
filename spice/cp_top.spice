* ------------------------------------------------------------------------------
* cp_top.spice : walltowall_cp macro, six blocks wired
* ------------------------------------------------------------------------------

* TRIM0 to TRIM4 and TSIGN are static CMOS levels; all low is untrimmed
.subckt cp_top REF FB EN IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TSIGN VCP VDD VSS

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
Xpfd     REF  FB   RDY  UP   UPB  DN   DNB  VDD  VSS                  pfd
Xbias    EN   IREF VBNC VBP  VBPC IBUF RDY  VDD  VSS                  cp_bias
Xcore    IREF VBNC VBP  VBPC UP   UPB  DN   DNB  VCP  VIDLE UPSUM DNSUM VDD VSS  cp_core
Xtrim    TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TSIGN VBP IREF UPSUM DNSUM VDD VSS       cp_trim
Xbuffer  VCP  VIDLE VIDLE IBUF EN  RDY  VDD  VSS                      cp_buffer
Xfilter  VCP  VSS                                                     cp_filter

* ------------------------------------------------------------------------------
* Wire loads between blocks
* ------------------------------------------------------------------------------
* PFD outputs run about 100 um to the switch gates
Cw_up    UP    VSS  15f
Cw_upb   UPB   VSS  15f
Cw_dn    DN    VSS  15f
Cw_dnb   DNB   VSS  15f
* bias rails along the core
Cw_vbn   IREF  VSS  20f
Cw_vbnc  VBNC  VSS  20f
Cw_vbp   VBP   VSS  20f
Cw_vbpc  VBPC  VSS  20f
Cw_ibuf  IBUF  VSS  10f
* idle branch to the buffer, and VCP to the buffer input and the filter
Cw_vidle VIDLE VSS  15f
Cw_vcp   VCP   VSS  30f
Cw_en    EN    VSS  20f
Cw_rdy   RDY   VSS  10f
* sum nodes run about 40 um to the trim beside the core's bottom arrays
Cw_upsum UPSUM VSS  8f
Cw_dnsum DNSUM VSS  8f

.ends cp_top
