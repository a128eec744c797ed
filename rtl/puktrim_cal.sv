// Successive-approximation controller for the power-up offset trim of puktrim.
`timescale 1ns / 1ps

module puktrim_cal (
    input  logic       clk,
    input  logic       pgood,   // asynchronous, active low reset
    input  logic       bypass,  // asynchronous
    input  logic       cmp,
    output logic       cal,
    output logic       rstout,
    output logic       fire,
    output logic       half,
    output logic [5:0] trim,
    output logic       done
);

  localparam logic [5:0] MID_SCALE = 6'b011111;
  localparam logic [5:0] FIRST_TRIAL = 6'b100000;
  localparam logic [5:0] LAST_TRIAL = 6'b000001;
  localparam logic [3:0] LAST_INTEGRATION_CYCLE = 4'd15;  // 16 cycles

  // STATES
  // Encoded by hand, and kept from the synthesiser's FSM recoding, because recovery from a
  // partial reset depends on the patterns that the flops can hold.
  localparam logic [2:0] PRESET = 3'd0;
  localparam logic [2:0] ENTRY = 3'd1;
  localparam logic [2:0] TRIAL = 3'd2;
  localparam logic [2:0] INTEGRATE = 3'd3;
  localparam logic [2:0] DECIDE = 3'd4;
  localparam logic [2:0] FINISHED = 3'd5;
  localparam logic [2:0] BYPASSED = 3'd6;

  // CONTROLS OF EACH STATE
  // cal, rstout, fire, half and done are a function of the state alone
  localparam logic [4:0] PRESET_CONTROLS = 5'b11000;
  localparam logic [4:0] SEARCH_CONTROLS = 5'b11010;
  localparam logic [4:0] INTEGRATE_CONTROLS = 5'b10010;
  localparam logic [4:0] DECIDE_CONTROLS = 5'b10110;
  localparam logic [4:0] IDLE_CONTROLS = 5'b00001;

  function automatic logic [4:0] controls_of(input logic [2:0] encoding);
    case (encoding)
      ENTRY, TRIAL:       return SEARCH_CONTROLS;
      INTEGRATE:          return INTEGRATE_CONTROLS;
      DECIDE:             return DECIDE_CONTROLS;
      FINISHED, BYPASSED: return IDLE_CONTROLS;
      default:            return PRESET_CONTROLS;
    endcase
  endfunction

  // SYNCHRONISERS
  // bypass counts only once two edges in a row after the synchroniser have seen it, so a
  // one-cycle glitch neither aborts a search nor replaces a finished code.
  logic [1:0] pgood_sync;
  logic [2:0] bypass_sync;  // two stages, then one cycle of history
  logic       running;
  logic       bypass_held;
  logic       release_held;

  assign running      = pgood_sync[1];
  assign bypass_held  = bypass_sync[1] & bypass_sync[2];
  assign release_held = ~(bypass_sync[1] | bypass_sync[2]);

  // STATE
  (* fsm_encoding = "none" *) logic [2:0] state;
  logic [2:0] state_next;
  logic [5:0] trial, trial_next;  // one-hot bit under test
  logic [3:0] count, count_next;
  logic [5:0] trim_next;
  logic [4:0] controls;

  assign controls = {cal, rstout, fire, half, done};

  // CONSISTENCY
  // A runt on pgood can clear some flops and not others. Any state, trial or control
  // output that the sequence cannot produce sends the controller back to PRESET.
  logic trial_one_hot;
  logic consistent;

  assign trial_one_hot = (trial != '0) && ((trial & (trial - 6'd1)) == '0);

  always_comb begin
    case (state)
      PRESET, FINISHED, BYPASSED: consistent = 1'b1;
      ENTRY:                      consistent = (trial == FIRST_TRIAL);
      TRIAL, INTEGRATE, DECIDE:   consistent = trial_one_hot;
      default:                    consistent = 1'b0;
    endcase
    if (controls != controls_of(state)) consistent = 1'b0;
  end

  // NEXT STATE
  always_comb begin
    state_next = state;
    trial_next = trial;
    count_next = count;
    trim_next  = trim;

    if (!running || !consistent) begin
      state_next = PRESET;
      trial_next = '0;
      count_next = '0;
      trim_next  = MID_SCALE;
    end else if (bypass_held) begin
      state_next = BYPASSED;
      trial_next = '0;
      count_next = '0;
      trim_next  = MID_SCALE;
    end else begin
      case (state)
        PRESET, BYPASSED:
          if (release_held) begin
            state_next = ENTRY;
            trial_next = FIRST_TRIAL;
            trim_next  = '0;
          end

        ENTRY: begin
          state_next = TRIAL;
          trim_next  = FIRST_TRIAL;
        end

        TRIAL: begin
          state_next = INTEGRATE;
          count_next = '0;
        end

        INTEGRATE: begin
          count_next = count + 4'd1;
          if (count == LAST_INTEGRATION_CYCLE) state_next = DECIDE;
        end

        // Keep or clear the bit under test, then set the next one
        DECIDE: begin
          trial_next = trial >> 1;
          trim_next  = (trim & ~trial) | (cmp ? trial : '0) | (trial >> 1);
          if (trial == LAST_TRIAL) state_next = FINISHED;
          else state_next = TRIAL;
        end

        default: ;
      endcase
    end
  end

  // REGISTERS
  always_ff @(posedge clk or negedge pgood) begin
    if (!pgood) begin
      pgood_sync  <= '0;
      bypass_sync <= '0;
      state       <= PRESET;
      trial       <= '0;
      count       <= '0;
      {cal, rstout, fire, half, done} <= PRESET_CONTROLS;
      trim        <= MID_SCALE;
    end else begin
      pgood_sync  <= {pgood_sync[0], 1'b1};
      bypass_sync <= {bypass_sync[1:0], bypass};
      state       <= state_next;
      trial       <= trial_next;
      count       <= count_next;
      {cal, rstout, fire, half, done} <= controls_of(state_next);
      trim        <= trim_next;
    end
  end

endmodule
