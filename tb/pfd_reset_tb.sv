// -----------------------------------------------------------------------------
// pfd_reset_tb.sv : power-up of the pfd from unknown state
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pfd_reset_tb;

  localparam realtime PERIOD = 50.0;
  localparam realtime HIGH   = 20.0;
  localparam int      CYCLES = 200;
  localparam int      SEED   = 2861;

  logic REF, FB, EN;
  logic UP, UPB, DN, DNB;
  int   seed     = SEED;
  int   checks   = 0;
  int   unknowns = 0;

  pfd dut (.REF, .FB, .EN, .UP, .UPB, .DN, .DNB);

  // ---------------------------------------------------------------------------
  // Checker
  // ---------------------------------------------------------------------------

  function automatic int unknown_count;
    return $isunknown(UP) + $isunknown(UPB) + $isunknown(DN) + $isunknown(DNB);
  endfunction

  task automatic check_outputs;
    int found = unknown_count();
    checks++;
    unknowns += found;
    if (found != 0)
      $display("unknown: %t UP = %b UPB = %b DN = %b DNB = %b", $realtime, UP, UPB, DN, DNB);
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  // an edge offset from 8 ns to 32 ns, on a 0.25 ns grid
  function automatic realtime draw;
    return 8.0 + 0.25 * ($urandom(seed) % 97);
  endfunction

  task automatic run_cycle(input realtime ref_at, input realtime fb_at);
    fork
      begin
        #(ref_at)     REF = 1'b1; #0.1 check_outputs;
        #(HIGH - 0.1) REF = 1'b0; #0.1 check_outputs;
      end
      begin
        #(fb_at)      FB = 1'b1; #0.1 check_outputs;
        #(HIGH - 0.1) FB = 1'b0; #0.1 check_outputs;
      end
      #(PERIOD);
    join
    check_outputs;
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 0);

    // power-up: inputs and both flip-flops unknown
    REF = 1'bx;
    FB  = 1'bx;
    EN  = 1'bx;
    #5.0;
    $display("power-up: %0d outputs unknown", unknown_count());

    // EN low clears both flip-flops, even with the clocks unknown
    EN = 1'b0;
    #5.0 check_outputs;
    #5.0 check_outputs;
    REF = 1'b0;
    FB  = 1'b0;
    #5.0 check_outputs;

    // clocks while disabled
    repeat (4) run_cycle(20.0, 25.0);

    // enabled
    EN = 1'b1;
    #5.0 check_outputs;
    repeat (CYCLES) run_cycle(draw(), draw());

    $display("summary: checks = %0d unknown_outputs = %0d", checks, unknowns);
    $finish;
  end

endmodule
