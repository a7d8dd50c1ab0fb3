// Gabilo control logic

module ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] cnt_a,
  input  logic [4:0] ph_a,
  input  logic [3:0] cnt_b,
  input  logic [4:0] ph_b,
  input  logic       hit,
  input  logic       miss,
  input  logic       div_out,
  input  logic [5:0] div_state,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [3:0] band,
  output logic [7:0] code,
  output logic [2:0] pw,
  output logic       inj_en,
  output logic [1:0] nsel,
  output logic       step,
  output logic       div_rst,
  output logic [3:0] scramble,
  output logic       lock,
  output logic       lol,
  output logic       err,
  output logic [3:0] fsm,
  output logic [7:0] delta,
  output logic [7:0] prdata,
  output logic       pslverr
);

  // Register defaults
  parameter logic [7:0] GEAR_RESET  = 8'h95;
  parameter logic [7:0] LOCK_RESET  = 8'd8;
  parameter logic [7:0] CHECK_RESET = 8'd16;

  // Sequencer states, as read on fsm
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
  localparam logic [3:0] S_IDLE    = 4'd11;

  // Register addresses
  localparam logic [3:0] A_CTRL     = 4'h0;
  localparam logic [3:0] A_RATIO    = 4'h1;
  localparam logic [3:0] A_PULSE    = 4'h2;
  localparam logic [3:0] A_GEAR     = 4'h3;
  localparam logic [3:0] A_LOCK     = 4'h4;
  localparam logic [3:0] A_BAND     = 4'h5;
  localparam logic [3:0] A_CODE     = 4'h6;
  localparam logic [3:0] A_FRAC     = 4'h7;
  localparam logic [3:0] A_STATUS   = 4'h8;
  localparam logic [3:0] A_BAND_NOW = 4'h9;
  localparam logic [3:0] A_CODE_NOW = 4'hA;
  localparam logic [3:0] A_DELTA    = 4'hB;
  localparam logic [3:0] A_CHECK    = 4'hC;

  // Phase search steps
  localparam logic [1:0] SEEK_LOW  = 2'd0;
  localparam logic [1:0] SEEK_HIGH = 2'd1;
  localparam logic [1:0] SEEK_DONE = 2'd2;

  localparam logic [17:0] ACC_MAX = 18'h3FFFF;
  localparam int BIAS_PERIODS = 256;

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

  function automatic logic [7:0] window(input logic [7:0] stop, input logic [7:0] start);
    logic [8:0] difference;
    difference = {1'b0, stop} - {1'b0, start};
    window = difference[8] ? difference[7:0] + 8'd160 : difference[7:0];
  endfunction

  // Registers
  logic        enable;
  logic        freerun;
  logic        preset;
  logic        auto_recal;
  logic [7:0]  ratio;
  logic [2:0]  pulse;
  logic [3:0]  acquire_shift;
  logic [3:0]  track_shift;
  logic [7:0]  lock_limit;
  logic [3:0]  band_set;
  logic [7:0]  code_set;
  logic [7:0]  frac_set;
  logic [7:0]  check_step;
  logic        regerr;

  // Transfers
  logic        setup_cycle;
  logic        access_cycle;
  logic        refused;
  logic        write_ok;
  logic        write_ctrl;
  logic        write_ratio;
  logic        read_status;
  logic [7:0]  read_data;

  // Sequencer and loop
  logic [3:0]  state;
  logic [15:0] timer;
  logic [3:0]  band_q;
  logic [7:0]  code_q;
  logic        following;
  logic        inj_en_q;
  logic [1:0]  rst_sync;
  logic        rst_n_int;
  logic [8:0]  lfsr;
  logic [8:0]  lfsr_next;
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
  logic [17:0] acc_set;
  logic [17:0] acc_in;
  logic [3:0]  shift;
  logic [3:0]  shift_used;
  logic signed [20:0] correction;
  logic signed [20:0] step_size;
  logic signed [20:0] acc_next;
  logic        loop_on;
  logic        step_up;
  logic        step_down;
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
  logic        at_rail;

  // Synchronise reset release
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign rst_n_int = rst_sync[1];

  // Decode the register transfer
  assign setup_cycle  = psel & ~penable;
  assign access_cycle = psel & penable;

  always_comb begin
    refused = 1'b0;
    if (paddr > A_CHECK)
      refused = 1'b1;
    else if (pwrite && (paddr >= A_STATUS) && (paddr <= A_DELTA))
      refused = 1'b1;
    else if (pwrite && (paddr == A_RATIO) && !(pwdata == 8'd8 || pwdata == 8'd10 || pwdata == 8'd12))
      refused = 1'b1;
  end

  assign write_ok    = access_cycle & pwrite & ~refused;
  assign write_ctrl  = write_ok && (paddr == A_CTRL);
  assign write_ratio = write_ok && (paddr == A_RATIO);
  assign read_status = access_cycle && !pwrite && (paddr == A_STATUS);
  assign step_up     = write_ctrl & pwdata[4];
  assign step_down   = write_ctrl & pwdata[5];

  always_comb
    case (paddr)
      A_CTRL:     read_data = {4'd0, auto_recal, preset, freerun, enable};
      A_RATIO:    read_data = ratio;
      A_PULSE:    read_data = {5'd0, pulse};
      A_GEAR:     read_data = {track_shift, acquire_shift};
      A_LOCK:     read_data = lock_limit;
      A_BAND:     read_data = {4'd0, band_set};
      A_CODE:     read_data = code_set;
      A_FRAC:     read_data = frac_set;
      A_STATUS:   read_data = {state, regerr, err, lol, lock};
      A_BAND_NOW: read_data = {4'd0, band};
      A_CODE_NOW: read_data = acc[17:10];
      A_DELTA:    read_data = delta;
      A_CHECK:    read_data = check_step;
      default:    read_data = 8'd0;
    endcase

  // Write the registers
  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) begin
      enable        <= 1'b1;
      freerun       <= 1'b0;
      preset        <= 1'b0;
      auto_recal    <= 1'b0;
      ratio         <= 8'd12;
      pulse         <= 3'd7;
      acquire_shift <= GEAR_RESET[3:0];
      track_shift   <= GEAR_RESET[7:4];
      lock_limit    <= LOCK_RESET;
      band_set      <= 4'd0;
      code_set      <= 8'd128;
      frac_set      <= 8'd0;
      check_step    <= CHECK_RESET;
    end else if (write_ok) begin
      case (paddr)
        A_CTRL:  {auto_recal, preset, freerun, enable} <= pwdata[3:0];
        A_RATIO: ratio <= pwdata;
        A_PULSE: pulse <= pwdata[2:0];
        A_GEAR:  {track_shift, acquire_shift} <= pwdata;
        A_LOCK:  lock_limit <= pwdata;
        A_BAND:  band_set <= pwdata[3:0];
        A_CODE:  code_set <= pwdata;
        A_FRAC:  frac_set <= pwdata;
        A_CHECK: check_step <= pwdata;
        default: ;
      endcase
    end

  // Answer the transfer
  // prdata and pslverr are taken at the end of the setup cycle, so both are
  // flop outputs that hold through the access cycle.
  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) begin
      prdata  <= 8'd0;
      pslverr <= 1'b0;
      regerr  <= 1'b0;
    end else begin
      prdata  <= (setup_cycle && !pwrite) ? read_data : 8'd0;
      pslverr <= setup_cycle & refused;
      if (access_cycle && refused) regerr <= 1'b1;
      else if (read_status)        regerr <= 1'b0;
    end

  // Map the ratio to the divider
  // A good RATIO write resets the divider for one period while nsel changes.
  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) begin
      div_rst <= 1'b1;
      nsel    <= 2'd2;
    end else begin
      div_rst <= write_ratio;
      if (write_ratio) nsel <= (pwdata == 8'd8) ? 2'd0 : (pwdata == 8'd10) ? 2'd1 : 2'd2;
    end

  // Scramble the GRO speed
  // The LFSR (x^9 + x^5 + 1) takes four steps each period, so the levels of
  // successive periods share no bits and the sequence repeats after 511.
  function automatic logic [8:0] lfsr_step(input logic [8:0] value);
    lfsr_step = {value[7:0], value[8] ^ value[4]};
  endfunction

  assign lfsr_next = lfsr_step(lfsr_step(lfsr_step(lfsr_step(lfsr))));

  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) lfsr <= 9'h1FF;
    else            lfsr <= lfsr_next;

  assign scramble = lfsr[3:0];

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
  assign shift      = (state == S_ACQUIRE) ? acquire_shift : track_shift;
  assign shift_used = (shift > 4'd10) ? 4'd10 : shift;
  assign correction = {{12{diff_last[8]}}, diff_last} <<< (4'd10 - shift_used);
  assign loop_on    = diff_live && ((state == S_TRACK) || (state == S_ACQUIRE));
  assign step_size  = {7'd0, check_step, 6'd0};

  always_comb begin
    acc_next = $signed({3'b000, acc});
    if (loop_on)   acc_next = acc_next - correction;
    if (step_up)   acc_next = acc_next + step_size;
    if (step_down) acc_next = acc_next - step_size;
  end

  // Follow the registers while no loop runs
  assign following = (state == S_RESET) || (state == S_BIAS) || (state == S_IDLE) ||
                     (state == S_FREERUN) || (state == S_PRESET);
  assign acc_set   = {code_set, frac_set, 2'b00};
  assign acc_in    = following ? acc_set : acc;

  // Update the accumulator
  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int)                                 acc <= {8'd128, 10'd0};
    else if (following)                             acc <= acc_set;
    else if (acc_next < 0)                          acc <= 18'd0;
    else if (acc_next > $signed({3'b000, ACC_MAX})) acc <= ACC_MAX;
    else                                            acc <= acc_next[17:0];

  assign at_rail = (acc == 18'd0) || (acc == ACC_MAX);

  // Modulate the code with error feedback
  assign ds_sum = {1'b0, acc_in} + {9'd0, ds_error};

  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) begin
      ds_error <= 10'd0;
      code_q   <= 8'd128;
    end else begin
      ds_error <= ds_sum[9:0];
      code_q   <= ds_sum[18] ? 8'hFF : ds_sum[17:10];
    end

  // Sequence
  // timer counts the periods since the state was entered; every transition
  // below clears it.
  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) begin
      timer    <= 16'd0;
      state    <= S_RESET;
      band_q   <= 4'd0;
      pw       <= 3'd7;
      inj_en_q <= 1'b0;
      lock     <= 1'b0;
      lol      <= 1'b0;
      err      <= 1'b0;
    end else if (write_ctrl && pwdata[2]) begin
      timer    <= 16'd0;
      state    <= S_PRESET;
      band_q   <= band_set;
      pw       <= 3'd7;
      inj_en_q <= 1'b1;
      lock     <= 1'b0;
      lol      <= 1'b0;
      err      <= 1'b0;
    end else if (write_ctrl && (pwdata[1] || (pwdata[0] != enable) || (freerun && !pwdata[1]))) begin
      timer    <= 16'd0;
      state    <= pwdata[1] ? S_FREERUN : pwdata[0] ? S_BIAS : S_IDLE;
      pw       <= 3'd7;
      inj_en_q <= 1'b0;
      lock     <= 1'b0;
      lol      <= 1'b0;
      err      <= 1'b0;
    end else if (write_ratio && state != S_IDLE && state != S_FREERUN) begin
      timer    <= 16'd0;
      state    <= S_BAND;
      pw       <= 3'd7;
      inj_en_q <= 1'b0;
      lock     <= 1'b0;
      lol      <= 1'b0;
      err      <= 1'b0;
    end else begin
      timer <= timer + 16'd1;
      case (state)
        S_RESET: begin
          timer <= 16'd0;
          state <= enable ? (freerun ? S_FREERUN : S_BIAS) : S_IDLE;
        end
        S_BIAS: begin
          band_q <= band_set;
          if (timer == BIAS_PERIODS - 1) begin
            timer <= 16'd0;
            state <= S_BAND;
          end
        end
        S_IDLE, S_FREERUN:
          band_q <= band_set;
        S_PRESET: begin
          timer <= 16'd0;
          state <= S_PHASE;
        end
        S_PHASE:
          if (phase_fail) begin
            timer    <= 16'd0;
            state    <= S_ERROR;
            inj_en_q <= 1'b0;
            err      <= 1'b1;
          end else if (phase_done) begin
            timer <= 16'd0;
            state <= S_TRACK;
            pw    <= pulse;
            lock  <= 1'b1;
          end
        S_TRACK: begin
          pw <= pulse;
          if (at_rail) lol <= 1'b1;
          if (track_loss) begin
            timer <= 16'd0;
            state <= S_PHASE;
            pw    <= 3'd7;
            lock  <= 1'b0;
            lol   <= 1'b1;
          end
        end
        default: ;
      endcase
    end

  // Allow N + 2 steps
  always_comb
    case (nsel)
      2'd0:    step_limit = 4'd10;
      2'd1:    step_limit = 4'd12;
      default: step_limit = 4'd14;
    endcase

  // Check hit and miss on the falling edge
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
      end else if (miss) begin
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

  // Drive the outputs
  assign band   = band_q;
  assign code   = code_q;
  assign inj_en = inj_en_q;
  assign fsm    = state;

endmodule
