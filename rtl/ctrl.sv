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
  // CHECK reads 0 at reset, so the CHECK step follows the gain that FINE
  // counts. STEP_FIRST is the step before any FINE has run, within a third
  // of the lock range at N = 12 at ff_cold, where one LSB moves the ring
  // furthest.
  parameter logic [7:0] GEAR_RESET  = 8'h95;
  parameter logic [7:0] LOCK_RESET  = 8'd8;
  parameter logic [7:0] CHECK_RESET = 8'd0;
  parameter logic [4:0] STEP_FIRST  = 5'd6;

  // Calibration settings
  // BAND_MIDDLE holds the middle code of band b in bits [8b+7:8b].
  // STEP_SPAN / (d + 1) is the derived CHECK step in 1/16 LSB for a count
  // difference d between FINE's two codes, clamped to STEP_MIN..STEP_MAX.
  parameter logic [127:0] BAND_MIDDLE    = {16{8'd128}};
  parameter int           STEP_SPAN      = 66;
  parameter int           STEP_MIN       = 4;
  parameter int           STEP_MAX       = 16;
  parameter int           ACQUIRE_WINDOWS = 16;
  parameter int           RETRY_LIMIT    = 3;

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
  localparam int REF_QUIET    = 8;

  // Johnson state of the divider from q5..q0 and its half modulus
  function automatic logic [3:0] johnson_state(input logic [5:0] q, input logic [2:0] half);
    logic [3:0] ones;
    ones = 4'd0;
    for (int i = 0; i < 6; i++)
      if (i < half && q[i]) ones = ones + 4'd1;
    if (q[0])              johnson_state = ones;
    else if (ones == 4'd0) johnson_state = 4'd0;
    else                   johnson_state = {half, 1'b0} - ones;
  endfunction

  function automatic logic [5:0] gray_to_binary(input logic [5:0] gray);
    for (int i = 5; i >= 0; i--)
      gray_to_binary[i] = (i == 5) ? gray[5] : gray_to_binary[i + 1] ^ gray[i];
  endfunction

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

  // CHECK step
  logic [3:0]  gain_count;
  logic        gain_counted;
  logic [4:0]  step_derived;
  logic [7:0]  step_used;
  logic [7:0]  step_q;

  // Transfers
  logic        setup_cycle;
  logic        access_cycle;
  logic        refused;
  logic        write_ok;
  logic        write_ctrl;
  logic        write_ratio;
  logic        read_status;
  logic [7:0]  read_data;

  // Resets
  logic [1:0]  rst_sync;
  logic        rst_n_int;
  logic [1:0]  rst_div_sync;
  logic        rst_div_n;

  // Frequency counter
  logic [5:0]  rise_gray;
  logic [5:0]  fall_gray;
  logic [5:0]  state_capture;
  logic [5:0]  rise_capture;
  logic [5:0]  fall_capture;
  logic [5:0]  state_sync;
  logic [5:0]  rise_sync;
  logic [5:0]  fall_sync;
  logic [2:0]  half;
  logic [4:0]  modulus;
  logic [3:0]  divider_state;
  logic        use_rise;
  logic [5:0]  cycles_now;
  logic [4:0]  offset_now;
  logic [5:0]  cycles_held;
  logic [4:0]  offset_held;
  logic signed [11:0] count_held;
  logic [5:0]  cycles_last;
  logic [4:0]  offset_last;
  logic [5:0]  cycles_step;
  logic signed [11:0] cycles_wide;
  logic signed [11:0] count_step;
  logic signed [15:0] freq_sum;
  logic signed [15:0] freq_error;
  logic [15:0] freq_size;
  logic [15:0] freq_distance;
  logic [2:0]  blend_pick;
  logic [2:0]  pick_low;
  logic [2:0]  pick_high;
  logic [2:0]  pick_four;
  logic [15:0] target;

  // Reference-loss detector
  logic [2:0]  ref_count;
  logic [2:0]  ref_gray;
  logic [2:0]  ref_capture;
  logic [2:0]  ref_sync;
  logic [2:0]  ref_last;
  logic [3:0]  ref_quiet;
  logic        ref_lost;
  logic [1:0]  ref_lost_sync;

  // Sequencer
  logic [3:0]  state;
  logic [9:0]  timer;
  logic [3:0]  substep;
  logic [7:0]  settle;
  logic [8:0]  window_length;
  logic        window_done;
  logic [9:0]  window_end;
  logic [9:0]  window_end_q;
  logic [9:0]  done_time;
  logic        in_window;
  logic [3:0]  band_q;
  logic [3:0]  band_trial;
  logic [11:0] band_distance;
  logic [7:0]  code_trial;
  logic [1:0]  quarter;
  logic signed [6:0]  error_low;
  logic signed [6:0]  error_clamped;
  logic signed [6:0]  error_lower;
  logic signed [6:0]  error_upper;
  logic        go_down;
  logic signed [7:0]  span_low;
  logic signed [7:0]  span;
  logic        went_down;
  logic signed [10:0] blend [5];
  logic [10:0] blend_size [5];
  logic [2:0]  blend_best;
  logic        moved_up;
  logic        moved_down;
  logic [1:0]  retries;
  logic        cold;
  logic        check_failed;
  logic signed [17:0] delta_sum;
  logic        second_level;
  logic [11:0] check_needed;
  logic [17:0] delta_distance;
  logic        hit_low;
  logic        hit_all;
  logic        good_window;
  logic [1:0]  good_windows;
  logic [4:0]  windows;
  logic        inj_en_q;
  logic        injected;
  logic        lock_q;
  logic        lol_q;

  // Loop
  logic [7:0]  code_q;
  logic        following;
  logic [8:0]  lfsr;
  logic [8:0]  lfsr_next;
  logic [7:0]  phase_a;
  logic [7:0]  phase_a_now;
  logic [7:0]  phase_b;
  logic [7:0]  phase_b_now;
  logic [7:0]  phase_a_held;
  logic [7:0]  phase_b_last;
  logic [7:0]  window_a;
  logic [7:0]  window_b;
  logic signed [8:0]  diff;
  logic signed [8:0]  diff_last;
  logic        diff_live;
  logic        loop_state;
  logic        loop_early;
  logic [17:0] acc;
  logic [17:0] acc_set;
  logic [17:0] acc_in;
  logic [3:0]  shift;
  logic [3:0]  shift_used;
  logic signed [20:0] correction;
  logic signed [20:0] correction_q;
  logic signed [20:0] adjust;
  logic signed [2:0]  steps_of_s;
  logic signed [20:0] step_size;
  logic signed [20:0] acc_next;
  logic        loop_on;
  logic        step_up;
  logic        step_down;
  logic        step_up_held;
  logic        step_down_held;
  logic        level_up;
  logic        level_down;
  logic        level_back;
  logic        load;
  logic [17:0] load_value;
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

  // Synchronise reset release in each clock domain
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign rst_n_int = rst_sync[1];

  always_ff @(posedge div_out or negedge rst_n)
    if (!rst_n) rst_div_sync <= 2'b00;
    else        rst_div_sync <= {rst_div_sync[0], 1'b1};

  assign rst_div_n = rst_div_sync[1];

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
      A_CHECK:    read_data = step_used;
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

  assign half    = (nsel == 2'd0) ? 3'd4 : (nsel == 2'd1) ? 3'd5 : 3'd6;
  assign modulus = {1'b0, half, 1'b0};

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

  // Count div_out edges in Gray code
  // The fall count starts at -1, because the first falling edge after the
  // reset release comes before the first counted rising edge. Both counts
  // then agree with the Johnson state as a count of output cycles.
  function automatic logic [5:0] gray_next(input logic [5:0] gray);
    logic [5:0] count;
    count = gray_to_binary(gray) + 6'd1;
    gray_next = count ^ (count >> 1);
  endfunction

  always_ff @(posedge div_out or negedge rst_div_n)
    if (!rst_div_n) rise_gray <= 6'd0;
    else            rise_gray <= gray_next(rise_gray);

  always_ff @(negedge div_out or negedge rst_div_n)
    if (!rst_div_n) fall_gray <= 6'h20;
    else            fall_gray <= gray_next(fall_gray);

  // Capture the counts and the state on the reference edge
  // Each captured word changes one bit at a time, so a capture that meets a
  // change reads either the old or the new value.
  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) begin
      state_capture <= 6'd0;
      rise_capture  <= 6'd0;
      fall_capture  <= 6'd0;
      state_sync    <= 6'd0;
      rise_sync     <= 6'd0;
      fall_sync     <= 6'd0;
    end else begin
      state_capture <= div_state;
      rise_capture  <= rise_gray;
      fall_capture  <= fall_gray;
      state_sync    <= state_capture;
      rise_sync     <= rise_capture;
      fall_sync     <= fall_capture;
    end

  // Pick the count that was not changing
  // The rising-edge count is used in the states farthest from its own
  // edge (between states 0 and 1), the falling-edge count elsewhere.
  assign divider_state = johnson_state(state_sync, half);
  assign use_rise      = (divider_state > {1'b0, half[2:1]} + {3'd0, half[0]}) &&
                         (divider_state <= {1'b0, half} + {1'b0, half[2:1]} + {3'd0, half[0]});
  assign cycles_now    = use_rise ? gray_to_binary(rise_sync) : gray_to_binary(fall_sync);

  always_comb
    if (divider_state == 4'd0)
      offset_now = modulus - 5'd1;
    else if (!use_rise && divider_state <= {1'b0, half})
      offset_now = {1'b0, divider_state} - 5'd1 + modulus;
    else
      offset_now = {1'b0, divider_state} - 5'd1;

  // Count output cycles in each period
  // Each stage is registered, so the count of a period reaches the sum
  // four edges after the period ends.
  assign cycles_step = cycles_held - cycles_last;
  assign cycles_wide = {{6{cycles_step[5]}}, cycles_step};
  assign count_step  = (cycles_wide <<< 3) + ((nsel == 2'd1) ? (cycles_wide <<< 1) : 12'sd0)
                     + ((nsel == 2'd2) ? (cycles_wide <<< 2) : 12'sd0)
                     + $signed({7'd0, offset_held}) - $signed({7'd0, offset_last});

  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) begin
      cycles_held <= 6'd0;
      offset_held <= 5'd0;
      cycles_last <= 6'd0;
      offset_last <= 5'd0;
      count_held  <= 12'sd0;
    end else begin
      cycles_held <= cycles_now;
      offset_held <= offset_now;
      cycles_last <= cycles_held;
      offset_last <= offset_held;
      count_held  <= count_step;
    end

  // Watch the reference from the div_out domain
  // A 3-bit Gray count of reference periods is compared at each div_out
  // edge, so a div_out down to an eighth of the reference still sees it
  // move. ref_lost is set after REF_QUIET div_out periods without a move
  // and cleared after REF_QUIET moves, so the clk domain sees it for
  // several periods once clk runs again.
  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) begin
      ref_count <= 3'd0;
      ref_gray  <= 3'd0;
    end else begin
      ref_count <= ref_count + 3'd1;
      ref_gray  <= (ref_count + 3'd1) ^ ((ref_count + 3'd1) >> 1);
    end

  always_ff @(posedge div_out or negedge rst_div_n)
    if (!rst_div_n) begin
      ref_capture <= 3'd0;
      ref_sync    <= 3'd0;
      ref_last    <= 3'd0;
      ref_quiet   <= 4'd0;
      ref_lost    <= 1'b0;
    end else begin
      ref_capture <= ref_gray;
      ref_sync    <= ref_capture;
      ref_last    <= ref_sync;
      if (ref_lost == (ref_sync == ref_last)) begin
        if (!ref_lost) ref_quiet <= 4'd0;
      end else if (ref_quiet == 4'(REF_QUIET - 1)) begin
        ref_quiet <= 4'd0;
        ref_lost  <= ~ref_lost;
      end else begin
        ref_quiet <= ref_quiet + 4'd1;
      end
    end

  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) ref_lost_sync <= 2'b00;
    else            ref_lost_sync <= {ref_lost_sync[0], ref_lost};

  // Read the A registers on the falling edge
  assign phase_a_now = gro_phase(cnt_a, ph_a);

  always_ff @(negedge clk or negedge rst_n_int)
    if (!rst_n_int) phase_a <= 8'd0;
    else            phase_a <= phase_a_now;

  // Move the A phase to the rising edge
  // The window difference is formed one period after the reads, because
  // the path from the falling-edge A register through the differences has
  // only half a period.
  assign phase_b_now = gro_phase(cnt_b, ph_b);

  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) begin
      phase_a_held <= 8'd0;
      phase_b      <= 8'd0;
      phase_b_last <= 8'd0;
    end else begin
      phase_a_held <= phase_a;
      phase_b      <= phase_b_now;
      phase_b_last <= phase_b;
    end

  // Difference the windows
  assign window_a = window(phase_a_held, phase_b_last);
  assign window_b = window(phase_b, phase_a_held);
  assign diff     = $signed({1'b0, window_a}) - $signed({1'b0, window_b});

  // Register the difference
  // diff_live marks a difference whose windows both fell in a loop state,
  // so the window B that the last phase search step disturbed never
  // reaches the accumulator.
  assign loop_state = (state == S_TRACK) || (state == S_ACQUIRE);

  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) begin
      diff_last  <= 9'sd0;
      loop_early <= 1'b0;
      diff_live  <= 1'b0;
      delta      <= 8'd0;
    end else begin
      diff_last  <= diff;
      loop_early <= loop_state;
      diff_live  <= loop_early && loop_state;
      if (diff > 9'sd127)       delta <= 8'h7F;
      else if (diff < -9'sd128) delta <= 8'h80;
      else                      delta <= diff[7:0];
    end

  // Time each step of a state
  // FINE's last two counts wait 64 periods, because what is left of the
  // earlier DAC steps after 24 read their count difference about one count
  // low, and the CHECK step is derived from it.
  // A step waits settle periods and sums over window_length periods. The
  // count error, its clamped copy, the interpolation span and the
  // interpolation are registered on the next four edges, and the step is
  // judged at the edge after them, where window_done is high, so that no
  // period holds more than one of them.
  always_comb begin
    settle        = 8'd4;
    window_length = 9'd64;
    case (state)
      S_BAND: begin
        settle        = (substep == 4'd0) ? 8'd64 : 8'd6;
        window_length = (substep >= 4'd4) ? 9'd128 : 9'd32;
      end
      S_FINE: begin
        case (substep)
          4'd0:    settle = 8'd80;
          4'd1:    settle = 8'd64;
          4'd2:    settle = 8'd56;
          4'd3:    settle = 8'd48;
          4'd4:    settle = 8'd48;
          4'd5:    settle = 8'd40;
          4'd6:    settle = 8'd32;
          4'd8:    settle = 8'd64;
          4'd9:    settle = 8'd64;
          4'd10:   settle = 8'd16;
          default: settle = 8'd24;
        endcase
        window_length = (substep <= 4'd3) ? 9'd32 : (substep == 4'd10) ? 9'd256 : 9'd128;
      end
      S_CHECK: begin
        settle        = 8'd48;
        window_length = 9'd256;
      end
      S_ACQUIRE:
        settle = 8'd0;
      default: ;
    endcase
  end

  assign window_end  = {2'd0, settle} + {1'b0, window_length};
  assign in_window   = (timer > {2'd0, settle}) && (timer <= window_end_q);
  assign window_done = (timer == done_time);

  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) begin
      window_end_q <= 10'd0;
      done_time    <= 10'd0;
    end else begin
      window_end_q <= window_end;
      done_time    <= window_end + 10'd5;
    end

  // Expect N cycles a period
  assign target      = (window_length[8] ? {3'd0, modulus, 8'd0} : 16'd0) |
                       (window_length[7] ? {4'd0, modulus, 7'd0} : 16'd0) |
                       (window_length[6] ? {5'd0, modulus, 6'd0} : 16'd0) |
                       (window_length[5] ? {6'd0, modulus, 5'd0} : 16'd0);

  // Sum the cycle counts and the differences
  // The second CHECK level is taken off the sum of the first, so the sum
  // ends as the difference between the levels.
  assign second_level = (state == S_CHECK) && (substep == 4'd1);

  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) begin
      freq_sum   <= 16'sd0;
      freq_error <= 16'sd0;
    end else begin
      if (timer == {2'd0, settle}) freq_sum <= 16'sd0;
      else if (in_window)          freq_sum <= freq_sum + {{4{count_held[11]}}, count_held};
      freq_error <= freq_sum - $signed(target);
    end

  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int)
      delta_sum <= 18'sd0;
    else if (second_level) begin
      if (in_window) delta_sum <= delta_sum - {{9{diff_last[8]}}, diff_last};
    end else if (timer == {2'd0, settle})
      delta_sum <= 18'sd0;
    else if (in_window)
      delta_sum <= delta_sum + {{9{diff_last[8]}}, diff_last};

  assign freq_size      = freq_error[15] ? -freq_error : freq_error;
  assign delta_distance = delta_sum[17] ? -delta_sum : delta_sum;
  assign good_window    = hit_all && (delta_distance <= {8'd0, lock_limit, 2'b00});

  // Read hit once a period for ACQUIRE
  always_ff @(negedge clk or negedge rst_n_int)
    if (!rst_n_int) hit_low <= 1'b0;
    else            hit_low <= ~hit;

  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int)                    hit_all <= 1'b1;
    else if (timer == {2'd0, settle})  hit_all <= 1'b1;
    else if (hit_low && in_window)     hit_all <= 1'b0;

  // Scale the correction by the gear
  assign shift      = (state == S_ACQUIRE) ? acquire_shift : track_shift;
  assign shift_used = (shift > 4'd10) ? 4'd10 : shift;
  assign correction = {{12{diff_last[8]}}, diff_last} <<< (4'd10 - shift_used);

  // Register the scaled correction
  // This costs one more period of loop delay and keeps the gear shift and
  // the accumulator sum out of one period.
  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) begin
      correction_q <= 21'sd0;
      loop_on      <= 1'b0;
    end else begin
      correction_q <= correction;
      loop_on      <= diff_live && loop_state;
    end
  assign step_size  = {7'd0, step_q, 6'd0};

  // Step the CHECK levels
  assign level_up   = (state == S_CHECK) && (substep == 4'd0) && (timer == 10'd0);
  assign level_down = (state == S_CHECK) && window_done && (substep == 4'd0);
  assign level_back = (state == S_CHECK) && window_done && (substep == 4'd1);

  // Hold a CTRL step for one period
  // The step reaches the accumulator one period after the write, which
  // keeps the register bus out of the accumulator sum.
  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) begin
      step_up_held   <= 1'b0;
      step_down_held <= 1'b0;
    end else begin
      step_up_held   <= step_up;
      step_down_held <= step_down;
    end

  // Add the steps as one multiple of s
  assign steps_of_s = $signed({2'b00, step_up_held}) - $signed({2'b00, step_down_held})
                    + $signed({2'b00, level_up}) + $signed({2'b00, level_back})
                    - $signed({1'b0, level_down, 1'b0});
  always_comb
    case (steps_of_s)
      3'sd1:   adjust = step_size;
      3'sd2:   adjust = step_size <<< 1;
      -3'sd1:  adjust = -step_size;
      -3'sd2:  adjust = -(step_size <<< 1);
      -3'sd3:  adjust = -(step_size <<< 1) - step_size;
      default: adjust = 21'sd0;
    endcase

  always_comb begin
    acc_next = $signed({3'b000, acc}) + adjust;
    if (loop_on && loop_state) acc_next = acc_next - correction_q;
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
    else if (load)                                  acc <= load_value;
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

  // Load the calibration trials
  // The sequencer below moves band_q, code_trial and quarter at the same
  // edge, and this block follows them with the accumulator.
  always_comb begin
    load       = 1'b0;
    load_value = acc;
    case (state)
      S_BAND: begin
        load       = 1'b1;
        load_value = {BAND_MIDDLE[8 * band_q +: 8], 10'd0};
      end
      S_FINE: begin
        load       = 1'b1;
        load_value = {code_trial, quarter, 8'd0};
      end
      default: ;
    endcase
  end

  // Interpolate between the search result and its neighbour
  // The neighbour is the next code up, or the next code down when the
  // result already runs fast. blend[k] is four times the count error a
  // quarter k of the way from the lower code to the upper, and blend_best
  // picks the smallest.
  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int)                    error_clamped <= 7'sd0;
    else if (freq_error > 16'sd63)     error_clamped <= 7'sd63;
    else if (freq_error < -16'sd63)    error_clamped <= -7'sd63;
    else                               error_clamped <= freq_error[6:0];

  assign go_down       = ((freq_error > 16'sd0) && (code_trial != 8'd0)) || (code_trial == 8'hFF);
  assign error_lower   = went_down ? error_clamped : error_low;
  assign error_upper   = went_down ? error_low : error_clamped;

  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) begin
      span_low <= 8'sd0;
      span     <= 8'sd0;
    end else begin
      span_low <= 8'(error_lower);
      span     <= 8'(error_upper) - 8'(error_lower);
    end

  always_comb begin
    for (int k = 0; k <= 4; k++) begin
      blend[k] = 11'(4 * span_low) + 11'(k * span);
      blend_size[k] = blend[k][10] ? -blend[k] : blend[k];
    end
  end

  // Pick the smallest in a tree of comparisons
  assign pick_low  = (blend_size[1] < blend_size[0]) ? 3'd1 : 3'd0;
  assign pick_high = (blend_size[3] < blend_size[2]) ? 3'd3 : 3'd2;
  assign pick_four = (blend_size[pick_high] < blend_size[pick_low]) ? pick_high : pick_low;
  assign blend_pick = (blend_size[4] < blend_size[pick_four]) ? 3'd4 : pick_four;

  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) begin
      freq_distance <= 16'd0;
      blend_best    <= 3'd0;
    end else begin
      freq_distance <= freq_size;
      blend_best    <= blend_pick;
    end

  // Sequence
  // timer counts the periods since the state or its step was entered, and every
  // transition below clears it.
  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) begin
      timer         <= '0;
      state         <= S_RESET;
      substep       <= 4'd0;
      band_q        <= 4'd0;
      band_trial    <= 4'd0;
      band_distance <= 12'd0;
      code_trial    <= 8'd0;
      quarter       <= 2'd0;
      error_low     <= 7'sd0;
      went_down     <= 1'b0;
      moved_up      <= 1'b0;
      moved_down    <= 1'b0;
      retries       <= 2'd0;
      cold          <= 1'b0;
      check_failed  <= 1'b0;
      good_windows  <= 2'd0;
      windows       <= 5'd0;
      pw            <= 3'd7;
      inj_en_q      <= 1'b0;
      lock_q        <= 1'b0;
      lol_q         <= 1'b0;
      err           <= 1'b0;
    end else if (write_ctrl && pwdata[2]) begin
      timer    <= '0;
      state    <= S_PRESET;
      band_q   <= band_set;
      cold     <= 1'b0;
      pw       <= 3'd7;
      inj_en_q <= 1'b1;
      lock_q   <= 1'b0;
      lol_q    <= 1'b0;
      err      <= 1'b0;
    end else if (write_ctrl && (pwdata[1] || (pwdata[0] != enable) || (freerun && !pwdata[1]))) begin
      timer    <= '0;
      state    <= pwdata[1] ? S_FREERUN : pwdata[0] ? S_BIAS : S_IDLE;
      retries  <= 2'd0;
      pw       <= 3'd7;
      inj_en_q <= 1'b0;
      lock_q   <= 1'b0;
      lol_q    <= 1'b0;
      err      <= 1'b0;
    end else if (write_ratio && state != S_IDLE && state != S_FREERUN && state != S_BIAS) begin
      timer      <= '0;
      state      <= S_BAND;
      substep    <= 4'd0;
      band_q     <= 4'd8;
      band_trial <= 4'd0;
      retries    <= 2'd0;
      pw         <= 3'd7;
      inj_en_q   <= 1'b0;
      lock_q     <= 1'b0;
      lol_q      <= 1'b0;
      err        <= 1'b0;
    end else if (ref_lost_sync[1] && (state == S_TRACK || state == S_PHASE || state == S_CHECK ||
                                      state == S_ACQUIRE || state == S_BAND || state == S_FINE)) begin
      // Restart once the reference is back, because the divider has
      // realigned at random while it was missing.
      timer    <= '0;
      lock_q   <= 1'b0;
      lol_q    <= 1'b1;
      pw       <= 3'd7;
      if (state == S_TRACK || (state == S_PHASE && !cold)) begin
        state    <= S_PHASE;
        inj_en_q <= 1'b1;
      end else begin
        state      <= S_BAND;
        substep    <= 4'd0;
        band_q     <= 4'd8;
        band_trial <= 4'd0;
        inj_en_q   <= 1'b0;
      end
    end else begin
      timer <= timer + 10'd1;
      case (state)
        S_RESET: begin
          timer <= '0;
          state <= enable ? (freerun ? S_FREERUN : S_BIAS) : S_IDLE;
        end

        S_BIAS: begin
          band_q <= band_set;
          if (timer == 10'(BIAS_PERIODS - 1)) begin
            timer      <= '0;
            state      <= S_BAND;
            substep    <= 4'd0;
            band_q     <= 4'd8;
            band_trial <= 4'd0;
          end
        end

        // Search the bands, then keep the nearer of the two that bracket N
        // band_trial holds the bits decided so far. Band 0 is the fastest,
        // so a bit is kept while the ring still runs fast.
        S_BAND:
          if (window_done) begin
            timer   <= '0;
            substep <= substep + 4'd1;
            if (substep <= 4'd3) begin
              if (freq_error > 0) band_trial <= band_q;
              if (substep == 4'd3)
                band_q <= (freq_error > 0) ? band_q : band_trial;
              else
                band_q <= ((freq_error > 0) ? band_q : band_trial) | (4'd4 >> substep);
            end else if (substep == 4'd4) begin
              band_distance <= freq_distance[11:0];
              if (band_q == 4'd15) begin
                state      <= S_FINE;
                substep    <= 4'd0;
                code_trial <= 8'h80;
                quarter    <= 2'd0;
                moved_up   <= 1'b0;
                moved_down <= 1'b0;
              end else begin
                band_q <= band_q + 4'd1;
              end
            end else begin
              if (freq_distance >= {4'd0, band_distance}) band_q <= band_trial;
              state      <= S_FINE;
              substep    <= 4'd0;
              code_trial <= 8'h80;
              quarter    <= 2'd0;
              moved_up   <= 1'b0;
              moved_down <= 1'b0;
            end
          end

        // Search the code, interpolate to a quarter LSB, check the residual
        // A bit is kept unless the ring runs fast. A result within 16 codes
        // of a rail moves one band towards the target, until the search
        // turns back or runs out of bands.
        S_FINE:
          if (window_done) begin
            timer   <= '0;
            substep <= substep + 4'd1;
            if (substep <= 4'd7) begin
              if (freq_error > 0) code_trial[7 - substep[2:0]] <= 1'b0;
              if (substep != 4'd7) code_trial[6 - substep[2:0]] <= 1'b1;
            end else if (substep == 4'd8) begin
              error_low  <= error_clamped;
              went_down  <= go_down;
              code_trial <= go_down ? code_trial - 8'd1 : code_trial + 8'd1;
            end else if (substep == 4'd9) begin
              if (went_down && blend_best == 3'd4)  code_trial <= code_trial + 8'd1;
              if (!went_down && blend_best != 3'd4) code_trial <= code_trial - 8'd1;
              quarter <= blend_best[1:0];
              if (code_trial >= 8'd240 && band_q != 4'd0 && !moved_down) begin
                band_q     <= band_q - 4'd1;
                moved_up   <= 1'b1;
                substep    <= 4'd0;
                code_trial <= 8'h80;
                quarter    <= 2'd0;
              end else if (code_trial <= 8'd16 && band_q != 4'd15 && !moved_up) begin
                band_q     <= band_q + 4'd1;
                moved_down <= 1'b1;
                substep    <= 4'd0;
                code_trial <= 8'h80;
                quarter    <= 2'd0;
              end
            end else if (freq_distance <= ((modulus == 5'd12) ? 16'd3 : 16'd2)) begin
              state    <= S_PHASE;
              cold     <= 1'b1;
              inj_en_q <= 1'b1;
              pw       <= 3'd7;
            end else if (code_trial >= 8'd240 || code_trial < 8'd16 || retries == 2'(RETRY_LIMIT - 1)) begin
              state <= S_ERROR;
              err   <= 1'b1;
            end else begin
              retries    <= retries + 2'd1;
              state      <= S_BAND;
              substep    <= 4'd0;
              band_q     <= 4'd8;
              band_trial <= 4'd0;
            end
          end

        S_IDLE, S_FREERUN:
          band_q <= band_set;

        S_PRESET: begin
          timer <= '0;
          state <= S_PHASE;
        end

        S_PHASE:
          if (phase_fail) begin
            timer    <= '0;
            state    <= S_ERROR;
            inj_en_q <= 1'b0;
            err      <= 1'b1;
          end else if (phase_done && cold) begin
            timer   <= '0;
            state   <= S_CHECK;
            substep <= 4'd0;
          end else if (phase_done) begin
            timer  <= '0;
            state  <= S_TRACK;
            pw     <= pulse;
            lock_q <= 1'b1;
          end

        // Step the code by +s, then -s, and compare the mean differences
        // A first failure reruns PHASE, a second restarts from BAND.
        S_CHECK:
          if (window_done) begin
            timer <= '0;
            if (substep == 4'd0) begin
              substep    <= 4'd1;
            end else if (delta_sum > $signed({6'd0, check_needed})) begin
              state        <= S_ACQUIRE;
              substep      <= 4'd0;
              check_failed <= 1'b0;
              good_windows <= 2'd0;
              windows      <= 5'd0;
            end else if (!check_failed) begin
              state        <= S_PHASE;
              check_failed <= 1'b1;
            end else if (retries == 2'(RETRY_LIMIT - 1)) begin
              state    <= S_ERROR;
              inj_en_q <= 1'b0;
              err      <= 1'b1;
            end else begin
              retries      <= retries + 2'd1;
              check_failed <= 1'b0;
              state        <= S_BAND;
              substep      <= 4'd0;
              band_q       <= 4'd8;
              band_trial   <= 4'd0;
              inj_en_q     <= 1'b0;
            end
          end

        // Run the loop until two windows in a row hold hit and a small mean delta
        S_ACQUIRE:
          if (window_done) begin
            timer   <= '0;
            windows <= windows + 5'd1;
            if (good_window && good_windows == 2'd1) begin
              state  <= S_TRACK;
              cold   <= 1'b0;
              pw     <= pulse;
              lock_q <= 1'b1;
            end else if (windows == 5'(ACQUIRE_WINDOWS - 1)) begin
              if (retries == 2'(RETRY_LIMIT - 1)) begin
                state    <= S_ERROR;
                inj_en_q <= 1'b0;
                err      <= 1'b1;
              end else begin
                retries    <= retries + 2'd1;
                state      <= S_BAND;
                substep    <= 4'd0;
                band_q     <= 4'd8;
                band_trial <= 4'd0;
                inj_en_q   <= 1'b0;
              end
            end else begin
              good_windows <= good_window ? 2'd1 : 2'd0;
            end
          end

        // Track, and check the output count every 64 periods
        S_TRACK: begin
          pw <= pulse;
          if (at_rail) lol_q <= 1'b1;
          if (track_loss) begin
            timer  <= '0;
            state  <= S_PHASE;
            pw     <= 3'd7;
            lock_q <= 1'b0;
            lol_q  <= 1'b1;
          end else if (window_done && freq_distance > 16'd2) begin
            timer  <= '0;
            lock_q <= 1'b0;
            lol_q  <= 1'b1;
            pw     <= 3'd7;
            if (auto_recal) begin
              state      <= S_BAND;
              substep    <= 4'd0;
              band_q     <= 4'd8;
              band_trial <= 4'd0;
              inj_en_q   <= 1'b0;
            end else begin
              state <= S_PHASE;
            end
          end else if (at_rail && auto_recal) begin
            timer      <= '0;
            lock_q     <= 1'b0;
            lol_q      <= 1'b1;
            pw         <= 3'd7;
            state      <= S_BAND;
            substep    <= 4'd0;
            band_q     <= 4'd8;
            band_trial <= 4'd0;
            inj_en_q   <= 1'b0;
          end else if (window_done) begin
            timer <= {2'd0, settle};
          end
        end

        default: ;
      endcase
    end

  // Keep the count difference between FINE's two codes
  // span is the count of the upper code less that of the lower over 128
  // periods, 128 N times the gain per LSB. It is taken where the
  // interpolation is judged, clamped to 3..15, because a smaller or negative
  // span can only be count noise on a slow ring.
  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) begin
      gain_count   <= 4'd3;
      gain_counted <= 1'b0;
    end else if (state == S_FINE && window_done && substep == 4'd9) begin
      gain_count   <= (span < 8'sd3) ? 4'd3 : (span > 8'sd15) ? 4'd15 : span[3:0];
      gain_counted <= 1'b1;
    end

  // Derive the CHECK step from the count difference
  always_comb begin
    step_derived = 5'(STEP_MAX);
    for (int k = 0; k < 16; k++)
      if (gain_count == 4'(k))
        step_derived = (STEP_SPAN / (k + 1) > STEP_MAX) ? 5'(STEP_MAX) :
                       (STEP_SPAN / (k + 1) < STEP_MIN) ? 5'(STEP_MIN) : 5'(STEP_SPAN / (k + 1));
  end

  // Use a written CHECK step, else the derived one
  assign step_used = (check_step != 8'd0) ? check_step :
                     gain_counted ? {3'd0, step_derived} : {3'd0, STEP_FIRST};

  // Register the step and the CHECK threshold
  // The table and the product are kept out of the accumulator and
  // sequencer paths. Both settle two periods after a change, long before
  // CHECK or a CTRL step uses them.
  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) begin
      step_q       <= {3'd0, STEP_FIRST};
      check_needed <= 12'd0;
    end else begin
      step_q       <= step_used;
      check_needed <= {4'd0, step_q} * {8'd0, gain_count};
    end

  // Allow N + 2 steps
  always_comb
    case (nsel)
      2'd0:    step_limit = 4'd10;
      2'd1:    step_limit = 4'd12;
      default: step_limit = 4'd14;
    endcase

  // Mark a period whose injection was enabled
  // Each injection comes just before a rising clk edge, so hit holds one
  // made with inj_en high only from the second falling edge after inj_en
  // rises. A step swallows its cycle within three output cycles (7.5 ns at
  // N = 8), before the next injection, so every later check sees it.
  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) injected <= 1'b0;
    else            injected <= inj_en_q;

  // Check hit and miss on the falling edge
  // Every check in PHASE steps, except one made before the first enabled
  // injection, which would read a stale hit. The step taken where hit first
  // reads 1 after a 0 is the extra one, because that hit can have the
  // injection in the second cycle of window A.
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
      end else if (search != SEEK_DONE && !phase_fail && injected) begin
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
  // A lost reference shows on lock and lol at once, from the div_out domain,
  // because clk has stopped.
  assign band   = band_q;
  assign code   = code_q;
  assign inj_en = inj_en_q;
  assign fsm    = state;
  assign lock   = lock_q & ~ref_lost;
  assign lol    = lol_q | ref_lost;

endmodule
