// -----------------------------------------------------------------------------
// pfd.sv : tristate phase-frequency detector
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pfd (
  input  logic REF,
  input  logic FB,
  input  logic EN,
  output logic UP,
  output logic UPB,
  output logic DN,
  output logic DNB
);

  logic clear;
  logic clear_late;

  // flip-flops with D high
  always_ff @(posedge REF or posedge clear_late)
    if (clear_late) UP <= 1'b0;
    else            UP <= 1'b1;

  always_ff @(posedge FB or posedge clear_late)
    if (clear_late) DN <= 1'b0;
    else            DN <= 1'b1;

  // both set, or EN low
  assign clear = !EN || (UP && DN);

  // The delay stands for the reset path of the transistor pfd at typical, for
  // simulation only. Synthesis reads the plain assignment, so the netlist and
  // the flow's timing are those of the gates alone.
`ifdef SYNTHESIS
  assign clear_late = clear;
`else
  assign #1.4 clear_late = clear;
`endif

  // complements
  assign UPB = !UP;
  assign DNB = !DN;

endmodule
