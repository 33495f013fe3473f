// -----------------------------------------------------------------------------
// pfd_tb.sv : self-checking testbench of the pfd against a model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pfd_tb;

  localparam realtime RESET_DELAY = 1.4;
  localparam realtime PERIOD      = 50.0;
  localparam realtime HIGH        = 20.0;
  localparam realtime GRID        = 0.25;
  localparam int      CYCLES      = 4000;
  localparam int      SEED        = 3517;
  localparam int      REPORTED    = 20;

  logic    REF, FB, EN;
  logic    UP, UPB, DN, DNB;
  bit      checking = 1'b0;
  int      seed     = SEED;

  // model state
  logic    model_up      = 1'b0;
  logic    model_dn      = 1'b0;
  logic    model_reset   = 1'b1;
  logic    request;
  realtime request_since = 0.0;

  pfd dut (.REF, .FB, .EN, .UP, .UPB, .DN, .DNB);

  // ---------------------------------------------------------------------------
  // Coverage
  // ---------------------------------------------------------------------------

  // Counted from the model and the stimulus alone, so a faulty pfd can't
  // change them.
  int      leads, equal_edges, missed_edges, held_off, disables, disables_in_pulse;
  realtime last_ref_rise = -1.0;
  realtime last_fb_rise  = -1.0;

  task automatic count_edge(input realtime other_rise, input logic own, input logic other);
    if (checking) begin
      if (model_reset)                  held_off++;
      else if (other_rise == $realtime) equal_edges++;
      else if (own)                     missed_edges++;
      else if (!other)                  leads++;
    end
  endtask

  always @(negedge EN)
    if (checking) begin
      disables++;
      if (model_up != model_dn) disables_in_pulse++;
    end

  // ---------------------------------------------------------------------------
  // Reference model
  // ---------------------------------------------------------------------------

  // An edge sets its output unless the reset is on. The reset takes the value
  // of its request once the request has held for RESET_DELAY, so a shorter
  // request is lost.
  assign request = !EN || (model_up && model_dn);

  always @(posedge REF) begin
    count_edge(last_fb_rise, model_up, model_dn);
    last_ref_rise = $realtime;
    if (!model_reset) model_up = 1'b1;
  end

  always @(posedge FB) begin
    count_edge(last_ref_rise, model_dn, model_up);
    last_fb_rise = $realtime;
    if (!model_reset) model_dn = 1'b1;
  end

  task automatic follow_request(input realtime start);
    #(RESET_DELAY);
    if (request_since == start) begin
      model_reset = request;
      if (model_reset) begin
        model_up = 1'b0;
        model_dn = 1'b0;
      end
    end
  endtask

  always @(request) begin
    request_since = $realtime;
    fork
      follow_request($realtime);
    join_none
  end

  // ---------------------------------------------------------------------------
  // Checker
  // ---------------------------------------------------------------------------

  // Sample points lie 0.1 ns off the edge grid, clear of every edge and of
  // every reset change (the reset delay puts those 0.05 or 0.15 ns off it).
  int checks   = 0;
  int failures = 0;

  task automatic expect_level(input string name, input logic actual, input logic expected);
    if (actual !== expected) begin
      failures++;
      if (failures <= REPORTED)
        $display("fail: %t %s = %b, model %b", $realtime, name, actual, expected);
    end
  endtask

  task automatic compare;
    checks++;
    expect_level("UP",  UP,  model_up);
    expect_level("UPB", UPB, !model_up);
    expect_level("DN",  DN,  model_dn);
    expect_level("DNB", DNB, !model_dn);
  endtask

  // right after the edge, after the reset delay, after the reset pulse
  always @(REF or FB or EN)
    if (checking)
      fork
        #0.1 compare;
        #1.6 compare;
        #3.1 compare;
      join_none

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  // One cycle of PERIOD: REF and FB rise at their offsets (a negative offset
  // leaves that edge out) and fall HIGH later, EN changes at its offsets.
  task automatic run_cycle(input realtime ref_at, input realtime fb_at,
                           input realtime en_fall_at = -1.0,
                           input realtime en_rise_at = -1.0);
    fork
      if (ref_at >= 0.0) begin
        #(ref_at) REF = 1'b1;
        #(HIGH)   REF = 1'b0;
      end
      if (fb_at >= 0.0) begin
        #(fb_at) FB = 1'b1;
        #(HIGH)  FB = 1'b0;
      end
      if (en_fall_at >= 0.0) #(en_fall_at) EN = 1'b0;
      if (en_rise_at >= 0.0) #(en_rise_at) EN = 1'b1;
      #(PERIOD);
    join
  endtask

  // an offset on the grid, from low to high
  function automatic realtime draw(input realtime low, input realtime high);
    int steps = $rtoi((high - low) / GRID);
    return low + GRID * ($urandom(seed) % (steps + 1));
  endfunction

  task automatic random_cycle;
    int      mode       = $urandom(seed) % 40;
    realtime ref_at     = 20.0;
    realtime fb_at      = 20.0;
    realtime en_fall_at = -1.0;
    realtime en_rise_at = -1.0;

    if (mode < 10) begin
      fb_at = draw(18.0, 22.0);
    end else if (mode < 30) begin
      ref_at = draw(8.0, 32.0);
      fb_at  = draw(8.0, 32.0);
    end else if (mode < 33) begin
      ref_at = draw(8.0, 32.0);
      fb_at  = ref_at;
    end else if (mode < 36) begin
      ref_at = -1.0;
      fb_at  = draw(8.0, 32.0);
    end else begin
      ref_at = draw(8.0, 32.0);
      fb_at  = -1.0;
    end

    case ($urandom(seed) % 24)
      0: if (EN) en_fall_at = draw(0.0, PERIOD - GRID);
         else    en_rise_at = draw(0.0, PERIOD - GRID);
      1: if (EN) begin
           en_fall_at = draw(0.0, 30.0);
           en_rise_at = en_fall_at + draw(2.0, 18.0);
         end
      default: ;
    endcase

    run_cycle(ref_at, fb_at, en_fall_at, en_rise_at);
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 0);
    REF = 1'b0;
    FB  = 1'b0;
    EN  = 1'b0;

    #10.0 EN = 1'b1;
    #10.0 checking = 1'b1;

    // REF leading, FB leading, equal edges
    repeat (4) run_cycle(20.0, 25.0);
    repeat (4) run_cycle(25.0, 20.0);
    repeat (4) run_cycle(20.0, 20.0);

    // leads shorter than the reset delay
    run_cycle(20.0, 20.25);
    run_cycle(20.25, 20.0);
    run_cycle(20.0, 21.0);
    run_cycle(21.0, 20.0);

    // missing edges, then the lagging input catches up
    repeat (3) run_cycle(20.0, -1.0);
    repeat (2) run_cycle(20.0, 22.0);
    repeat (3) run_cycle(-1.0, 20.0);
    repeat (2) run_cycle(22.0, 20.0);

    // EN low for whole cycles, and falling while a pulse is on
    run_cycle(20.0, 30.0, 5.0);
    run_cycle(20.0, 30.0);
    run_cycle(20.0, 30.0, -1.0, 40.0);
    run_cycle(20.0, 30.0, 24.0, 35.0);
    run_cycle(30.0, 20.0, 24.0, 45.0);
    run_cycle(20.0, 30.0, 24.0);
    run_cycle(20.0, 30.0, -1.0, 25.0);

    // EN rising while an edge is held off
    run_cycle(20.0, 25.0, 10.0, 20.0);

    // random sequences
    repeat (CYCLES) random_cycle;

    checking = 1'b0;
    #10.0;

    $display("coverage: leads = %0d equal_edges = %0d missed_edges = %0d held_off = %0d disables = %0d disables_in_pulse = %0d",
             leads, equal_edges, missed_edges, held_off, disables, disables_in_pulse);
    if (leads == 0 || equal_edges == 0 || missed_edges == 0 || held_off == 0 || disables == 0 || disables_in_pulse == 0)
      $fatal(1, "the stimulus left a sequence out");
    $display("summary: checks = %0d failures = %0d", checks, failures);
    $finish;
  end

endmodule
