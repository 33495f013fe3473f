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
* Wires between blocks
* ------------------------------------------------------------------------------
Xwires   UP UPB DN DNB IREF VBNC VBP VBPC IBUF VIDLE VCP EN RDY UPSUM DNSUM VSS  cp_top_wires

.ends cp_top

* The drawn macro carries its wires in its own layout, so this view holds no
* load. A configuration that simulates the blocks one by one includes
* spice/cp_top_wires.spice from [spice], which ngspice reads ahead of the
* decks and keeps, as it keeps the first definition of a subcircuit.
.subckt cp_top_wires UP UPB DN DNB IREF VBNC VBP VBPC IBUF VIDLE VCP EN RDY UPSUM DNSUM VSS
.ends cp_top_wires
