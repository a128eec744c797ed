// Self-checking testbench of the trim controller around a behavioural OTA and comparator.
`timescale 1ns / 1ps

module puktrim_cal_tb;

  // TIMING
  localparam real PERIOD = 1000.0;  // 1 MHz clock
  localparam real QUARTER_CYCLE = PERIOD / 4;
  localparam int SYNC_STAGES = 2;
  localparam int BYPASS_FILTER = 1;  // further edges that a bypass level must hold
  localparam int BITS = 6;
  localparam int INTEGRATION_CYCLES = 16;
  localparam int MAX_CYCLES = 120;

  // Preset or bypass to entry, entry to first trial, then reset, integration and fire per bit,
  // after the edges that the request itself takes
  localparam int SEARCH_CYCLES = 2 + BITS * (1 + INTEGRATION_CYCLES + 1);
  localparam int EXPECTED_CYCLES = SYNC_STAGES + SEARCH_CYCLES;

  localparam logic [5:0] MID_SCALE = 6'd31;

  // CONTROLLER
  logic       clk = 1'b0;
  logic       pgood = 1'b0;
  logic       bypass = 1'b0;
  logic       cmp = 1'b0;
  logic       cal;
  logic       rstout;
  logic       fire;
  logic       half;
  logic [5:0] trim;
  logic       done;

  puktrim_cal controller (.*);

  always #(PERIOD / 2) clk = ~clk;

  // OTA AND COMPARATOR MODEL
  // Voltages are whole microvolts held in reals. The gain per integration cycle is then a
  // multiple of 1/16, so every sum is exact and an offset placed on a code boundary is decided
  // alike by the integrator and by the expected code.
  real offset_uv;                       // vos
  real step_uv = 450.0;                 // s
  real gain = 150.0;                    // G over the whole integration
  real comparator_offset_uv = 3000.0;   // vcmp
  real integrator_uv;                   // OTA output at the comparator

  function automatic real residual_uv(input int code, input logic half_step);
    return offset_uv - step_uv * (real'(code) - 31.5) + (half_step ? step_uv / 2.0 : 0.0);
  endfunction

  always @(negedge clk)
    if (rstout) integrator_uv = 0.0;
    else if (!fire) integrator_uv = integrator_uv + residual_uv(trim, half) * gain / INTEGRATION_CYCLES;

  // The latch moves only when fired
  always @(posedge fire) cmp = (integrator_uv + comparator_offset_uv > 0.0);

  // Largest code whose trial, half step on, leaves a positive decision
  function automatic int expected_code();
    int code;

    code = 0;
    for (int candidate = 0; candidate < 64; candidate++)
      if (gain * residual_uv(candidate, 1'b1) + comparator_offset_uv > 0.0) code = candidate;
    return code;
  endfunction

  // CHECKS
  int    failures = 0;
  int    cases = 0;
  int    worst_cycles = 0;
  string case_name = "start";

  task automatic begin_case(input string name);
    case_name = name;
    cases++;
  endtask

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s (at %0.3f us)", case_name, message, $realtime / 1000.0);
    end
  endtask

  function automatic string outputs_text();
    return $sformatf("cal %b rstout %b fire %b half %b trim %0d done %b",
                     cal, rstout, fire, half, trim, done);
  endfunction

  task automatic check_preset(input string when);
    check(cal === 1'b1 && rstout === 1'b1 && fire === 1'b0 && half === 1'b0 &&
          trim === MID_SCALE && done === 1'b0,
          {"not the preset ", when, ": ", outputs_text()});
  endtask

  task automatic check_bypassed(input string when);
    check(cal === 1'b0 && rstout === 1'b0 && fire === 1'b0 && half === 1'b0 &&
          trim === MID_SCALE && done === 1'b1,
          {"not the bypass outputs ", when, ": ", outputs_text()});
  endtask

  task automatic check_finished(input int code, input string when);
    check(cal === 1'b0 && rstout === 1'b0 && fire === 1'b0 && half === 1'b0 &&
          trim === code[5:0] && done === 1'b1,
          $sformatf("expected code %0d and done %s: %s", code, when, outputs_text()));
  endtask

  // EDGE COUNT
  int edges;                        // rising clock edges since the last request
  int fires;                        // comparator decisions since the last request
  int request_edges = SYNC_STAGES;  // edges before the request takes effect

  always @(posedge clk) edges++;

  // WATCHES
  bit hold_outputs = 1'b0;    // no output may move
  bit hold_no_search = 1'b0;  // no trial and no decision

  always @(cal, rstout, fire, half, trim, done)
    if (hold_outputs) check(1'b0, {"output moved: ", outputs_text()});

  always @(posedge fire, posedge half, trim)
    if (hold_no_search) check(1'b0, {"search activity: ", outputs_text()});

  // With done high the charge amplifier is in use, so it must never see a reset or a decision
  always @(negedge clk)
    if (done === 1'b1 && (rstout !== 1'b0 || fire !== 1'b0))
      check(1'b0, {"rstout or fire with done high: ", outputs_text()});

  // PROTOCOL MONITOR
  // Integration cycles are counted only with half high, so the idle state after done
  // (rstout low, fire low) does not count as one.
  int         integration_cycles = 0;
  int         fire_cycles = 0;
  logic [5:0] integrated_code;

  always @(negedge clk) begin
    if (rstout) begin
      integration_cycles = 0;
    end else if (!fire && half) begin
      if (integration_cycles == 0) integrated_code = trim;
      else check(trim === integrated_code, "trim moved during integration");
      integration_cycles++;
    end
    if (fire) fire_cycles++;
  end

  always @(posedge fire) begin
    fires++;
    fire_cycles = 0;
    check(integration_cycles == INTEGRATION_CYCLES,
          $sformatf("%0d integration cycles before fire", integration_cycles));
    check(half === 1'b1, "half low at fire");
  end

  always @(negedge fire)
    if (pgood) check(fire_cycles == 1, $sformatf("fire high for %0d cycles", fire_cycles));

  // REQUESTS
  task automatic request_power_up(input real phase);  // pgood rises this long after a rising edge
    pgood = 1'b0;
    repeat (4) @(posedge clk);
    #(phase);
    check_preset("with pgood low");
    pgood = 1'b1;
    edges = 0;
    fires = 0;
    request_edges = SYNC_STAGES;
    hold_outputs = 1'b1;
  endtask

  // A 5 ns low pulse on pgood must preset at once, and a whole new search follows
  task automatic glitch_pgood(input real next_offset);
    pgood = 1'b0;
    #0.001;
    check_preset("inside the glitch");
    offset_uv = next_offset;
    #5;
    pgood = 1'b1;
    edges = 0;
    fires = 0;
    request_edges = SYNC_STAGES;
    hold_outputs = 1'b1;
    check_search();
  endtask

  // Bypass must hold for 20 cycles without a search, and its release must calibrate
  task automatic hold_bypass_then_release(input string name, input real offset);
    hold_no_search = 1'b1;
    repeat (20) @(negedge clk);
    check_bypassed("held");
    begin_case(name);
    offset_uv = offset;
    #(QUARTER_CYCLE);
    hold_no_search = 1'b0;
    request_bypass_release();
    check_search();
  endtask

  task automatic request_bypass_release();
    bypass = 1'b0;
    edges = 0;
    fires = 0;
    request_edges = SYNC_STAGES + BYPASS_FILTER;
    hold_outputs = 1'b1;
  endtask

  // A search must start on the edge after its request takes effect and end exactly on the
  // sequence's count, with the code the model gives.
  task automatic check_search_start();
    do @(negedge clk); while (edges < request_edges);
    hold_outputs = 1'b0;
    @(negedge clk);
    check(done === 1'b0 && half === 1'b1 && cal === 1'b1, {"search not started: ", outputs_text()});
  endtask

  task automatic check_search_end();
    int code;
    int cycles;

    code = expected_code();
    while (done !== 1'b1 && edges < 2 * MAX_CYCLES) @(negedge clk);
    cycles = edges;
    if (cycles > worst_cycles) worst_cycles = cycles;
    check(cycles == request_edges + SEARCH_CYCLES,
          $sformatf("done after %0d cycles, the sequence gives %0d", cycles, request_edges + SEARCH_CYCLES));
    check(cycles <= MAX_CYCLES, $sformatf("done after %0d cycles, limit %0d", cycles, MAX_CYCLES));
    check(fires == BITS, $sformatf("%0d decisions", fires));
    check_finished(code, "at done");

    repeat (10) @(negedge clk);
    check_finished(code, "ten cycles after done");
  endtask

  task automatic check_search();
    check_search_start();
    check_search_end();
  endtask

  task automatic calibrate(input string name, input real offset, input real phase);
    begin_case(name);
    offset_uv = offset;
    request_power_up(phase);
    check_search();
  endtask

  // Wait inside the integration of the given trial
  task automatic await_integration(input int trial);
    while (fires < trial - 1 || integration_cycles != 5) @(negedge clk);
    #(QUARTER_CYCLE);
  endtask

  // PARTIAL RESET
  // A runt on pgood can clear some flops and keep others. The bench writes the named flops a
  // quarter cycle before a rising edge. done must fall on that edge, and one whole search must
  // follow and end on the model's code.
  int worst_recovery_cycles = 0;

  // Static, because a force cannot read an automatic variable
  task upset(input logic [2:0] forced_state, input logic [5:0] forced_trial);
    @(negedge clk);
    #(QUARTER_CYCLE);
    force controller.state = forced_state;
    force controller.trial = forced_trial;
    #0.001;
    release controller.state;
    release controller.trial;
  endtask

  task automatic check_recovery();
    int code;

    code = expected_code();
    edges = 0;
    fires = 0;
    @(negedge clk);
    check(done === 1'b0, {"done high on the edge after the partial reset: ", outputs_text()});
    while (done !== 1'b1 && edges < 2 * MAX_CYCLES) @(negedge clk);
    if (edges > worst_recovery_cycles) worst_recovery_cycles = edges;
    check(edges <= MAX_CYCLES, $sformatf("done %0d cycles after the partial reset", edges));
    check(fires == BITS, $sformatf("%0d decisions", fires));
    check_finished(code, "after the partial reset");

    // A search time later, so a loop would show
    repeat (MAX_CYCLES) @(negedge clk);
    check(fires == BITS, $sformatf("%0d decisions a search time after done", fires));
    check_finished(code, "a search time after done");
  endtask

  // BYPASS GLITCHES
  // The pulse starts 1 ps before a rising edge, so it covers exactly one edge if it is
  // shorter than a period and two if it is shorter than two.
  task automatic pulse_bypass(input logic level, input real width);
    @(negedge clk);
    #(PERIOD / 2 - 0.001);
    bypass = level;
    #(width);
    bypass = ~level;
  endtask

  task automatic check_bypass_ignored_after_done(input string name, input real width);
    int code;

    begin_case(name);
    code = expected_code();
    hold_outputs = 1'b1;
    pulse_bypass(1'b1, width);
    repeat (10) @(negedge clk);
    hold_outputs = 1'b0;
    check_finished(code, "after the glitch");
  endtask

  // CASES
  real boundary_uv;
  string state_names[8] = '{"PRESET", "ENTRY", "TRIAL", "INTEGRATE", "DECIDE", "FINISHED", "BYPASSED",
                            "illegal 7"};
  logic [5:0] broken_trials[3] = '{6'b000011, 6'b101000, 6'b111111};
  real bypass_glitch_widths[3] = '{0.002, PERIOD / 2, PERIOD - 0.002};
  real recovery_offset_uv = -9000.0;
  real low_offsets_uv[4] = '{-100000.0, -20000.0, -16000.0, -14500.0};
  real edge_phases[2] = '{0.001, PERIOD - 0.001};  // 1 ps after and 1 ps before a rising edge
  real glitch_starts[4] = '{QUARTER_CYCLE, QUARTER_CYCLE, PERIOD - 1.0, QUARTER_CYCLE};
  real glitch_widths[4] = '{100.0, PERIOD + 100.0, 2.0, 2 * PERIOD + 100.0};

  initial begin
    // Offsets on and beside every code boundary, where the trial of the code just decides low
    for (int code = 1; code < 64; code++) begin
      boundary_uv = step_uv * (code - 32) - comparator_offset_uv / gain;
      for (int nudge = -1; nudge <= 1; nudge++) begin
        calibrate($sformatf("boundary of code %0d %+0d uV", code, nudge), boundary_uv + nudge, QUARTER_CYCLE);
        check(expected_code() == (nudge > 0 ? code : code - 1), "offset not beside its boundary");
      end
    end

    // Beyond the trim range the code pins
    foreach (low_offsets_uv[index]) begin
      calibrate($sformatf("offset %0.1f mV", low_offsets_uv[index] / 1000.0), low_offsets_uv[index], QUARTER_CYCLE);
      check(trim === 6'd0, "code not pinned at 0");
      calibrate($sformatf("offset %0.1f mV", -low_offsets_uv[index] / 1000.0), -low_offsets_uv[index], QUARTER_CYCLE);
      check(trim === 6'd63, "code not pinned at 63");
    end

    // Two more dies, with the step, gain and comparator offset moved both ways
    step_uv = 430.0;
    gain = 160.0;
    comparator_offset_uv = -4000.0;
    for (int offset = -16000; offset <= 16000; offset += 1000)
      calibrate($sformatf("die 2, offset %0d uV", offset), offset, QUARTER_CYCLE);

    step_uv = 470.0;
    gain = 140.0;
    comparator_offset_uv = 7000.0;
    for (int offset = -15500; offset <= 16500; offset += 1000)
      calibrate($sformatf("die 3, offset %0d uV", offset), offset, QUARTER_CYCLE);

    step_uv = 450.0;
    gain = 150.0;
    comparator_offset_uv = 3000.0;

    // pgood rising just after and just before a clock edge
    foreach (edge_phases[index]) begin
      calibrate($sformatf("pgood %0.3f ns after an edge, -7 mV", edge_phases[index]), -7000.0, edge_phases[index]);
      calibrate($sformatf("pgood %0.3f ns after an edge, +0.2 mV", edge_phases[index]), 200.0, edge_phases[index]);
      calibrate($sformatf("pgood %0.3f ns after an edge, +9.1 mV", edge_phases[index]), 9100.0, edge_phases[index]);
    end

    // pgood glitches high while low. The synchroniser starts a search on the third edge, so
    // a pulse over at most two edges must leave every output at the preset.
    foreach (glitch_widths[index]) begin
      begin_case($sformatf("pgood high for %0.0f ns", glitch_widths[index]));
      pgood = 1'b0;
      repeat (4) @(posedge clk);
      #(glitch_starts[index]);
      check_preset("before the glitch");
      hold_outputs = 1'b1;
      pgood = 1'b1;
      #(glitch_widths[index]);
      pgood = 1'b0;
      repeat (5) @(negedge clk);
      hold_outputs = 1'b0;
      check_preset("after the glitch");
    end

    // pgood low for 5 ns after done and during a search. The reset is asynchronous, so the
    // preset comes at once and a whole new search follows.
    calibrate("before a pgood glitch after done", 4000.0, QUARTER_CYCLE);
    begin_case("pgood low for 5 ns after done");
    #(QUARTER_CYCLE);
    glitch_pgood(-2500.0);

    begin_case("pgood low for 5 ns during a search");
    offset_uv = 11000.0;
    request_power_up(QUARTER_CYCLE);
    check_search_start();
    await_integration(3);
    glitch_pgood(-11000.0);

    // pgood falling in a search and held low
    begin_case("pgood low for 5 cycles during a search");
    offset_uv = -5300.0;
    request_power_up(QUARTER_CYCLE);
    check_search_start();
    await_integration(4);
    pgood = 1'b0;
    #0.001;
    check_preset("as pgood falls");
    hold_outputs = 1'b1;
    offset_uv = 6300.0;
    repeat (5) @(negedge clk);
    #(QUARTER_CYCLE);
    pgood = 1'b1;
    edges = 0;
    fires = 0;
    check_search();

    // bypass high at power-up: done on the fourth edge and no search
    begin_case("bypass high at power-up");
    bypass = 1'b1;
    offset_uv = 8000.0;
    request_power_up(QUARTER_CYCLE);
    hold_no_search = 1'b1;
    do @(negedge clk); while (edges < SYNC_STAGES + BYPASS_FILTER);
    hold_outputs = 1'b0;
    @(negedge clk);
    check_bypassed("on the fourth edge");
    repeat (3 * MAX_CYCLES) @(negedge clk);
    check_bypassed("held");

    begin_case("bypass released after power-up");
    #(QUARTER_CYCLE);
    hold_no_search = 1'b0;
    request_bypass_release();
    check_search();

    // bypass raised and released after done
    begin_case("bypass raised after done");
    #(QUARTER_CYCLE);
    bypass = 1'b1;
    edges = 0;
    hold_outputs = 1'b1;
    do @(negedge clk); while (edges < SYNC_STAGES + BYPASS_FILTER);
    hold_outputs = 1'b0;
    @(negedge clk);
    check_bypassed("on the fourth edge");
    hold_bypass_then_release("bypass released after done", -12600.0);

    // bypass raised during a search aborts it
    begin_case("bypass raised during a search");
    offset_uv = 1300.0;
    request_power_up(QUARTER_CYCLE);
    check_search_start();
    await_integration(2);
    bypass = 1'b1;
    edges = 0;
    do @(negedge clk); while (edges < SYNC_STAGES + BYPASS_FILTER + 1);
    check_bypassed("on the fourth edge");
    hold_bypass_then_release("bypass released after an aborted search", -400.0);

    // Partial reset after done into every other state, with trial cleared as the search leaves it.
    // The offset moves first, so only a new search can reach the expected code.
    calibrate("before the partial resets", 2100.0, QUARTER_CYCLE);
    for (int state = 0; state < 8; state++) begin
      if (state == 5) continue;
      begin_case($sformatf("%s forced after done", state_names[state]));
      offset_uv = recovery_offset_uv;
      recovery_offset_uv += 1300.0;
      upset(state[2:0], 6'b000000);
      check_recovery();
    end

    // trial not one-hot in the search states after done
    for (int state = 2; state <= 4; state++)
      foreach (broken_trials[index]) begin
        begin_case($sformatf("%s with trial %b forced after done", state_names[state], broken_trials[index]));
        offset_uv = recovery_offset_uv;
        recovery_offset_uv += 700.0;
        upset(state[2:0], broken_trials[index]);
        check_recovery();
      end

    // Runts that clear other groups of flops after done
    begin_case("runt clears the control outputs and trim after done");
    offset_uv = 4700.0;
    @(negedge clk);
    #(QUARTER_CYCLE);
    force controller.cal = 1'b1;
    force controller.rstout = 1'b1;
    force controller.done = 1'b0;
    force controller.trim = MID_SCALE;
    #0.001;
    release controller.cal;
    release controller.rstout;
    release controller.done;
    release controller.trim;
    check_recovery();

    begin_case("runt clears rstout alone after done");
    offset_uv = -3300.0;
    @(negedge clk);
    #(QUARTER_CYCLE);
    force controller.rstout = 1'b1;
    #0.001;
    release controller.rstout;
    check_recovery();

    begin_case("runt clears state bit 0 and done after done");
    offset_uv = 800.0;
    @(negedge clk);
    #(QUARTER_CYCLE);
    force controller.state = 3'd4;
    force controller.done = 1'b0;
    #0.001;
    release controller.state;
    release controller.done;
    check_recovery();

    begin_case("runt clears the pgood synchroniser alone after done");
    offset_uv = -600.0;
    @(negedge clk);
    #(QUARTER_CYCLE);
    force controller.pgood_sync = 2'b00;
    #0.001;
    release controller.pgood_sync;
    check_recovery();

    // trial not one-hot in the middle of a search
    begin_case("trial 001100 forced during a search");
    offset_uv = 10200.0;
    request_power_up(QUARTER_CYCLE);
    check_search_start();
    await_integration(3);
    upset(3'd3, 6'b001100);
    check_recovery();

    // A runt in bypass leaves TRIAL, and the controller must go straight back to bypass
    begin_case("TRIAL forced in bypass");
    bypass = 1'b1;
    repeat (SYNC_STAGES + BYPASS_FILTER + 1) @(negedge clk);
    check_bypassed("before the partial reset");
    hold_no_search = 1'b1;
    upset(3'd2, 6'b000000);
    repeat (3) @(negedge clk);
    check_bypassed("two edges after the partial reset");
    hold_bypass_then_release("bypass released after the partial reset", -7700.0);

    // One-cycle bypass glitches after done leave the code alone
    foreach (bypass_glitch_widths[index])
      check_bypass_ignored_after_done($sformatf("bypass high for %0.3f ns after done", bypass_glitch_widths[index]),
                                      bypass_glitch_widths[index]);

    // One-cycle bypass glitches in a search neither abort nor delay it
    foreach (bypass_glitch_widths[index]) begin
      begin_case($sformatf("bypass high for %0.3f ns in a search", bypass_glitch_widths[index]));
      offset_uv = -2000.0 + 3000.0 * index;
      request_power_up(QUARTER_CYCLE);
      check_search_start();
      await_integration(2 + 2 * index);
      pulse_bypass(1'b1, bypass_glitch_widths[index]);
      check_search_end();
    end

    // A glitch on the first edge after pgood delays the start by two cycles and no more
    begin_case("bypass high for one edge as pgood rises");
    offset_uv = 5600.0;
    request_power_up(QUARTER_CYCLE);
    pulse_bypass(1'b1, PERIOD / 2);
    request_edges = SYNC_STAGES + 2;
    check_search();

    // One-cycle bypass glitches low in bypass leave it held
    begin_case("bypass held before low glitches");
    bypass = 1'b1;
    edges = 0;
    do @(negedge clk); while (edges < SYNC_STAGES + BYPASS_FILTER + 1);
    check_bypassed("before the glitches");
    foreach (bypass_glitch_widths[index]) begin
      begin_case($sformatf("bypass low for %0.3f ns in bypass", bypass_glitch_widths[index]));
      hold_outputs = 1'b1;
      pulse_bypass(1'b0, bypass_glitch_widths[index]);
      repeat (10) @(negedge clk);
      hold_outputs = 1'b0;
      check_bypassed("after the glitch");
    end
    hold_bypass_then_release("bypass released after low glitches", 12100.0);

    // A pulse over two edges is a request, and its end releases a new search
    begin_case("bypass high over two edges after done");
    pulse_bypass(1'b1, 2 * PERIOD - 0.002);
    offset_uv = -11300.0;
    edges = 0;
    fires = 0;
    request_edges = SYNC_STAGES + BYPASS_FILTER;
    repeat (2) @(negedge clk);
    check_bypassed("on the second edge after the pulse");
    check_search();

    $display("%0d cases", cases);
    $display("failures = %0d", failures);
    $display("cycles_to_done = %0d", worst_cycles);
    $display("%0d cycles from a partial reset to done, at worst", worst_recovery_cycles);
    $finish;
  end

endmodule
