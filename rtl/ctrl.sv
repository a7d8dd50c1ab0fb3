// Gabilo control logic

module ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] cnt_a,
  input  logic [4:0] ph_a,
  input  logic [3:0] cnt_b,
  input  logic [4:0] ph_b,
  input  logic       hit,
  input  logic       div_out,
  input  logic [5:0] div_state,
  input  logic [1:0] cfg_nsel,
  input  logic [2:0] cfg_pw,
  input  logic       cfg_preset,
  input  logic [3:0] cfg_band,
  input  logic [7:0] cfg_code,
  input  logic [9:0] cfg_frac,
  input  logic [3:0] cfg_acq_shift,
  input  logic [3:0] cfg_trk_shift,
  input  logic       kick,
  output logic [3:0] band,
  output logic [7:0] code,
  output logic [2:0] pw,
  output logic       inj_en,
  output logic [1:0] nsel,
  output logic       step,
  output logic       div_rst,
  output logic       lock,
  output logic       lol,
  output logic       err,
  output logic [3:0] fsm,
  output logic [7:0] delta
);

  // Sequencer states, as read on fsm
  // BIAS, BAND, FINE, CHECK, FREERUN and ACQUIRE have their codes but no
  // transition leads to them yet, so they hold once entered. ERROR is
  // reached only from a failed phase search.
  localparam logic [3:0] S_RESET   = 4'd0;
  localparam logic [3:0] S_BIAS    = 4'd1;
  localparam logic [3:0] S_BAND    = 4'd2;
  localparam logic [3:0] S_FINE    = 4'd3;
  localparam logic [3:0] S_PHASE   = 4'd4;
  localparam logic [3:0] S_CHECK   = 4'd5;
  localparam logic [3:0] S_ACQUIRE = 4'd6;
  localparam logic [3:0] S_TRACK   = 4'd7;
  localparam logic [3:0] S_ERROR   = 4'd8;
  localparam logic [3:0] S_FREERUN = 4'd9;
  localparam logic [3:0] S_PRESET  = 4'd10;

  // Phase search steps
  localparam logic [1:0] SEEK_LOW  = 2'd0;
  localparam logic [1:0] SEEK_HIGH = 2'd1;
  localparam logic [1:0] SEEK_DONE = 2'd2;

  localparam logic [17:0] ACC_MAX = 18'h3FFFF;

  // GRO stage state from the latched stages, ph[i] = g(i).
  // A code outside the running sequence maps to the state at the least
  // Hamming distance. A tie between two states goes to the earlier one in
  // running order (9 comes before 0), and 00000 and 11111, which lie two
  // bits from five states, map to states 0 and 1.
  function automatic logic [3:0] gro_state(input logic [4:0] ph);
    case ({ph[0], ph[1], ph[2], ph[3], ph[4]})
      5'b01010: gro_state = 4'd0;
      5'b11010: gro_state = 4'd1;
      5'b10010: gro_state = 4'd2;
      5'b10110: gro_state = 4'd3;
      5'b10100: gro_state = 4'd4;
      5'b10101: gro_state = 4'd5;
      5'b00101: gro_state = 4'd6;
      5'b01101: gro_state = 4'd7;
      5'b01001: gro_state = 4'd8;
      5'b01011: gro_state = 4'd9;
      5'b00000: gro_state = 4'd0;
      5'b00001: gro_state = 4'd6;
      5'b00010: gro_state = 4'd0;
      5'b00011: gro_state = 4'd9;
      5'b00100: gro_state = 4'd4;
      5'b00110: gro_state = 4'd3;
      5'b00111: gro_state = 4'd6;
      5'b01000: gro_state = 4'd8;
      5'b01100: gro_state = 4'd7;
      5'b01110: gro_state = 4'd0;
      5'b01111: gro_state = 4'd7;
      5'b10000: gro_state = 4'd2;
      5'b10001: gro_state = 4'd5;
      5'b10011: gro_state = 4'd2;
      5'b10111: gro_state = 4'd3;
      5'b11000: gro_state = 4'd1;
      5'b11001: gro_state = 4'd8;
      5'b11011: gro_state = 4'd9;
      5'b11100: gro_state = 4'd4;
      5'b11101: gro_state = 4'd5;
      5'b11110: gro_state = 4'd1;
      default:  gro_state = 4'd1;
    endcase
  endfunction

  function automatic logic [7:0] gro_phase(input logic [3:0] count, input logic [4:0] ph);
    gro_phase = {count, 3'b000} + {2'b00, count, 1'b0} + {4'b0000, gro_state(ph)};
  endfunction

  function automatic logic [7:0] window(input logic [7:0 ] stop, input logic [7:0] start);
    logic [8:0] difference;
    difference = {1'b0, stop} - {1'b0, start};
    window = difference[8] ? difference[7:0] + 8'd160 : difference[7:0];
  endfunction

  logic [3:0]  state;
  logic [3:0]  band_q;
  logic [7:0]  code_q;
  logic        preset_hold;
  logic [7:0]  code_hold;
  logic        inj_en_q;
  logic [1:0]  rst_sync;
  logic        rst_n_int;
  logic [2:0]  kick_sync;
  logic        kick_rise;
  logic [7:0]  phase_a;
  logic [7:0]  phase_a_now;
  logic [7:0]  phase_b;
  logic [7:0]  phase_b_now;
  logic [7:0]  window_a;
  logic [7:0]  window_b;
  logic signed [8:0]  diff;
  logic signed [8:0]  diff_last;
  logic        diff_live;
  logic [17:0] acc;
  logic [3:0]  shift;
  logic [3:0]  shift_used;
  logic signed [20:0] correction;
  logic signed [20:0] acc_next;
  logic        loop_on;
  logic [9:0]  ds_error;
  logic [18:0] ds_sum;
  logic [1:0]  search;
  logic [3:0]  steps;
  logic [3:0]  step_limit;
  logic        step_rise;
  logic        step_fall;
  logic        phase_done;
  logic        phase_fail;
  logic [4:0]  since_miss;
  logic        track_loss;

  // Synchronise reset release
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign rst_n_int = rst_sync[1];

  // Release the divider one edge after ctrl
  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) div_rst <= 1'b1;
    else            div_rst <= 1'b0;

  // Synchronise kick and find its rising edge
  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) kick_sync <= 3'b000;
    else            kick_sync <= {kick_sync[1:0], kick};

  assign kick_rise = kick_sync[1] & ~kick_sync[2];

  // Read the A registers on the falling edge
  assign phase_a_now = gro_phase(cnt_a, ph_a);

  always_ff @(negedge clk or negedge rst_n_int)
    if (!rst_n_int) phase_a <= 8'd0;
    else            phase_a <= phase_a_now;

  // Difference the windows
  assign phase_b_now = gro_phase(cnt_b, ph_b);
  assign window_a    = window(phase_a, phase_b);
  assign window_b    = window(phase_b_now, phase_a);
  assign diff        = $signed({1'b0, window_a}) - $signed({1'b0, window_b});

  // Register the difference
  // The accumulator takes it one period later, because the path from the
  // falling-edge A register has only half a period. diff_live marks a
  // difference taken in a loop state, so the window B that the last phase
  // search step disturbed never reaches the accumulator.
  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) begin
      phase_b   <= 8'd0;
      diff_last <= 9'sd0;
      diff_live <= 1'b0;
      delta     <= 8'd0;
    end else begin
      phase_b   <= phase_b_now;
      diff_last <= diff;
      diff_live <= (state == S_TRACK) || (state == S_ACQUIRE);
      if (diff > 9'sd127)       delta <= 8'h7F;
      else if (diff < -9'sd128) delta <= 8'h80;
      else                      delta <= diff[7:0];
    end

  // Scale the correction by the gear
  assign shift      = (state == S_ACQUIRE) ? cfg_acq_shift : cfg_trk_shift;
  assign shift_used = (shift > 4'd10) ? 4'd10 : shift;
  assign correction = {{12{diff_last[8]}}, diff_last} <<< (4'd10 - shift_used);
  assign loop_on    = diff_live && ((state == S_TRACK) || (state == S_ACQUIRE));

  always_comb begin
    acc_next = $signed({3'b000, acc});
    if (loop_on)   acc_next = acc_next - correction;
    if (kick_rise) acc_next = acc_next + 21'sd4096;
  end

  // Update the accumulator
  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int)                                acc <= 18'd0;
    else if (state == S_RESET && cfg_preset)       acc <= {cfg_code, cfg_frac};
    else if (state == S_RESET)                     acc <= acc;
    else if (acc_next < 0)                         acc <= 18'd0;
    else if (acc_next > $signed({3'b000, ACC_MAX})) acc <= ACC_MAX;
    else                                           acc <= acc_next[17:0];

  // Modulate the code with error feedback
  assign ds_sum = {1'b0, acc} + {9'd0, ds_error};

  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) begin
      ds_error <= 10'd0;
      code_q   <= 8'd0;
    end else begin
      ds_error <= ds_sum[9:0];
      code_q   <= ds_sum[18] ? 8'hFF : ds_sum[17:10];
    end

  // Sequence
  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) begin
      state  <= S_RESET;
      band_q <= 4'd0;
      nsel   <= 2'd0;
      pw     <= 3'd7;
      inj_en_q <= 1'b0;
      lock   <= 1'b0;
      lol    <= 1'b0;
      err    <= 1'b0;
    end else begin
      case (state)
        S_RESET:
          if (cfg_preset) begin
            state  <= S_PRESET;
            band_q <= cfg_band;
            nsel   <= cfg_nsel;
            pw     <= 3'd7;
            inj_en_q <= 1'b1;
          end
        S_PRESET:
          state <= S_PHASE;
        S_PHASE:
          if (phase_fail) begin
            state  <= S_ERROR;
            inj_en_q <= 1'b0;
            err    <= 1'b1;
          end else if (phase_done) begin
            state <= S_TRACK;
            pw    <= cfg_pw;
            lock  <= 1'b1;
          end
        S_TRACK:
          if (track_loss) begin
            state <= S_PHASE;
            pw    <= 3'd7;
            lock  <= 1'b0;
            lol   <= 1'b1;
          end else begin
            pw <= cfg_pw;
          end
        default:
          state <= state;
      endcase
    end

  // Allow N + 2 steps
  always_comb
    case (nsel)
      2'd0:    step_limit = 4'd10;
      2'd1:    step_limit = 4'd12;
      default: step_limit = 4'd14;
    endcase

  // Check hit on the falling edge
  // Every check in PHASE steps. The step taken where hit first reads 1
  // after a 0 is the extra one, because that hit can have the injection in
  // the second cycle of window A.
  always_ff @(negedge clk or negedge rst_n_int)
    if (!rst_n_int) begin
      search     <= SEEK_LOW;
      steps      <= 4'd0;
      step_rise  <= 1'b0;
      phase_done <= 1'b0;
      phase_fail <= 1'b0;
      since_miss <= 5'd16;
      track_loss <= 1'b0;
    end else begin
      if (state != S_PHASE) begin
        search     <= SEEK_LOW;
        steps      <= 4'd0;
        phase_done <= 1'b0;
        phase_fail <= 1'b0;
      end else if (search != SEEK_DONE && !phase_fail) begin
        if (steps == step_limit) begin
          phase_fail <= 1'b1;
        end else begin
          step_rise <= ~step_rise;
          steps     <= steps + 4'd1;
          if (search == SEEK_LOW && !hit) search <= SEEK_HIGH;
          if (search == SEEK_HIGH && hit) begin
            search     <= SEEK_DONE;
            phase_done <= 1'b1;
          end
        end
      end

      // Count misses in TRACK
      if (state != S_TRACK) begin
        since_miss <= 5'd16;
        track_loss <= 1'b0;
      end else if (!hit) begin
        since_miss <= 5'd1;
        if (since_miss <= 5'd15) track_loss <= 1'b1;
      end else if (since_miss != 5'd16) begin
        since_miss <= since_miss + 5'd1;
      end
    end

  // End each step on the next rising edge
  // step is the XOR of a falling-edge and a rising-edge toggle. Only one of
  // them changes at a time, half a period apart, so step cannot glitch.
  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) step_fall <= 1'b0;
    else            step_fall <= step_rise;

  assign step = step_rise ^ step_fall;

  // Hold band and code at their preset values until the modulator runs.
  // The code register reads 0 through reset and PRESET, which would pull
  // vfine off the filtered mean that a preset start relies on.
  // The held code is the preset rounded to the nearest step, so vfine
  // drifts by at most half a step before the modulator runs.
  assign preset_hold = cfg_preset && (state == S_RESET || state == S_PRESET);
  assign code_hold   = (cfg_frac[9] && cfg_code != 8'hFF) ? cfg_code + 8'd1 : cfg_code;
  assign band        = preset_hold ? cfg_band : band_q;
  assign code        = preset_hold ? code_hold : code_q;
  assign inj_en      = inj_en_q;
  assign fsm  = state;

endmodule
