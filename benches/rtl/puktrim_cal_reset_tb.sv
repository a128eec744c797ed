// Reset test of the trim controller: every output known while pgood is low.
`timescale 1ns / 1ps

module puktrim_cal_reset_tb;

  localparam real PERIOD = 1000.0;

  // CONTROLLER
  // Every input starts unknown, as at power-on
  logic        clk;
  logic        pgood;
  logic        bypass;
  logic        cmp;
  logic        cal;
  logic        rstout;
  logic        fire;
  logic        half;
  logic [5:0]  trim;
  logic        done;
  logic [10:0] outputs;

  puktrim_cal controller (.*);

  assign outputs = {cal, rstout, fire, half, trim, done};

  // CHECKS
  // Icarus 13's $isunknown flagged a known vector, so each bit goes through a reduction.
  logic [10:0] unknown = '0;  // bits found unknown at any check
  int          checks = 0;

  task automatic check_known(input string when);
    checks++;
    if ((^outputs) === 1'bx) begin
      for (int index = 0; index < $bits(outputs); index++)
        if ((^outputs[index]) === 1'bx) unknown[index] = 1'b1;
      $display("FAIL unknown outputs %s: cal %b rstout %b fire %b half %b trim %b done %b",
               when, cal, rstout, fire, half, trim, done);
    end
  endtask

  task automatic run_clock(input int cycles, input logic level, input string when);
    bypass = level;
    cmp = level;
    repeat (cycles) begin
      #(PERIOD / 2 - 1) clk = 1'b1;
      #1 check_known({when, ", clock high"});
      #(PERIOD / 2 - 1) clk = 1'b0;
      #1 check_known({when, ", clock low"});
    end
  endtask

  // CASES
  initial begin
    #10 pgood = 1'b0;
    #1 check_known("pgood falls, other inputs unknown");

    // Clock stopped
    clk = 1'b0;
    bypass = 1'b0;
    cmp = 1'b0;
    #10 check_known("clock stopped low, inputs 0");
    clk = 1'b1;
    bypass = 1'b1;
    cmp = 1'b1;
    #10 check_known("clock stopped high, inputs 1");
    clk = 1'b0;
    bypass = 1'bx;
    cmp = 1'bx;
    #10 check_known("clock stopped low, inputs unknown");

    // Clock running
    run_clock(4, 1'b0, "inputs 0");
    run_clock(4, 1'b1, "inputs 1");
    run_clock(4, 1'bx, "inputs unknown");

    // Clock unknown
    repeat (4) begin
      #(PERIOD / 2) clk = 1'bx;
      #1 check_known("clock unknown");
      #(PERIOD / 2 - 1) clk = 1'b0;
      #1 check_known("clock low after unknown");
    end

    // Reset entered from a search whose decisions were unknown, so trim holds unknown bits
    bypass = 1'b0;
    cmp = 1'bx;
    pgood = 1'b1;
    repeat (60) begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
    end
    if ((^trim) !== 1'bx) $fatal(1, "trim is known before the reset, so the last case tests nothing");

    #(PERIOD / 4) pgood = 1'b0;
    #0.001 check_known("pgood falls in a search with unknown decisions");
    run_clock(4, 1'bx, "pgood low after a search, inputs unknown");

    $display("%0d checks", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
