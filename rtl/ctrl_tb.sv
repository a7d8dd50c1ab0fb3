// ctrl testbench
`timescale 1ns/1ps

module ctrl_tb;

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

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [3:0] cnt_a = 4'd0;
  logic [4:0] ph_a = 5'b01010;
  logic [3:0] cnt_b = 4'd0;
  logic [4:0] ph_b = 5'b01010;
  logic       hit = 1'b0;
  logic       miss = 1'b0;
  logic       div_out = 1'b0;
  logic [5:0] div_state = 6'd0;
  logic       psel = 1'b0;
  logic       penable = 1'b0;
  logic       pwrite = 1'b0;
  logic [3:0] paddr = 4'd0;
  logic [7:0] pwdata = 8'd0;

  logic [3:0] band;
  logic [7:0] code;
  logic [2:0] pw;
  logic       inj_en;
  logic [1:0] nsel;
  logic       step;
  logic       div_rst;
  logic [3:0] scramble;
  logic       lock;
  logic       lol;
  logic       err;
  logic [3:0] fsm;
  logic [7:0] delta;
  logic [7:0] prdata;
  logic       pslverr;

  ctrl u_dut (.*);

  int checks = 0;
  int failures = 0;

  // GRO stage codes written g0..g4, as in the TDC table
  logic [4:0] stage_code [10] = '{5'b01010, 5'b11010, 5'b10010, 5'b10110, 5'b10100,
                                  5'b10101, 5'b00101, 5'b01101, 5'b01001, 5'b01011};

  function automatic logic [4:0] to_ph(input logic [4:0] g);
    to_ph = {g[0], g[1], g[2], g[3], g[4]};
  endfunction

  task automatic check(input string name, input longint got, input longint want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %s: got %0d, want %0d (t = %0t)", name, got, want, $time);
    end
  endtask

  // Clock, stopped while ref_running is low
  bit  ref_running = 1'b1;
  always #10 if (ref_running || clk) clk = ~clk;

  // Ring and divider state
  int  modulus = 8;
  int  position = 0;
  real filtered_code = 128.0;
  real ring_scale = 1.0;
  real tune_span = 0.36;
  real free_period = 1.25;
  int  johnson = 0;
  real wrap_offset = 1.0;
  real count_lag = 0.0;
  bit  locked_model = 1'b0;

  // GRO model: window A ends 5 ns after the rising edge, window B 5 ns after the falling edge
  int  phase = 0;
  int  window_a_len = 40;
  int  window_b_len = 40;
  bit  tdc_model = 1'b1;
  bit  stretch_b = 1'b0;

  // Code-driven windows: window A grows by code_gain quanta per LSB above lock_code
  // The part of a quantum left over is carried into the next window, as the
  // GRO carries its phase, so a CHECK level of less than one LSB still moves
  // the mean of window A.
  bit  code_driven = 1'b0;
  real code_gain = 1.0;
  real lock_code = 128.0;
  real window_a_exact;
  real window_a_carry = 0.0;

  always @(posedge clk) if (tdc_model) begin
    if (code_driven) begin
      window_a_exact = 40.0 + code_gain * (filtered_code - lock_code) + window_a_carry;
      window_a_len   = $rtoi(window_a_exact + 1000.0) - 1000;
      window_a_carry = window_a_exact - window_a_len;
    end
    #5;
    phase = (phase + window_a_len) % 160;
    cnt_a = phase / 10;
    ph_a  = to_ph(stage_code[phase % 10]);
  end

  always @(negedge clk) if (tdc_model) begin
    #5;
    phase = (phase + window_b_len + (stretch_b ? 25 : 0)) % 160;
    stretch_b = 1'b0;
    cnt_b = phase / 10;
    ph_b  = to_ph(stage_code[phase % 10]);
  end

  // Divider model: state seen at the injection, hit on states 1 and 2
  int  steps_seen = 0;
  int  hit_mode = 0;
  int  period = 0;
  bit  miss_at [0:16383];

  // A swallowed cycle lengthens that period's window B
  always @(posedge step) begin
    stretch_b = 1'b1;
    steps_seen++;
    position = (position + modulus - 1) % modulus;
  end

  // Ring model with injection off
  // The frequency falls by 9.25 % in log for each band and rises linearly
  // by tune_span of its middle value from code 0 to 255, through the DAC
  // filter (16 periods). ring_scale moves every band at once. The middle
  // code gives the same frequency at every tune_span.

  function automatic real ring_frequency(input int band_now, input real code_now);
    ring_frequency = 0.9 * ring_scale * $exp(-0.0925 * band_now)
                   * (1.0 - 0.5 * tune_span + tune_span * code_now / 255.0);
  endfunction

  // Derived CHECK step for a count difference, clamped to 4..16
  function automatic int derived_step(input int count);
    derived_step = 66 / (count + 1);
    if (derived_step > 16) derived_step = 16;
    if (derived_step < 4) derived_step = 4;
  endfunction

  always @(posedge clk) begin
    filtered_code = filtered_code + (code - filtered_code) * (1.0 - $exp(-1.0 / 16.0));
    free_period = 1.0 / ring_frequency(band, filtered_code);
  end

  // Drive the Johnson state and div_out
  // div_out reaches ctrl count_lag after the state, so a capture on the
  // reference edge can see a new state beside an old count.
  task automatic show(input int value);
    johnson = value;
    for (int i = 0; i < 6; i++)
      div_state[i] = (i < modulus / 2) && (value >= i + 1) && (value <= i + modulus / 2);
    div_out <= #(count_lag) div_state[0];
  endtask

  always begin
    #(free_period);
    if (!locked_model || !ref_running) show((johnson + 1) % modulus);
  end

  // Lock the divider model when the injection comes on
  bit follow_injection = 1'b0;

  always @(posedge clk) if (follow_injection && (inj_en != locked_model)) begin
    if (inj_en) position = johnson;
    locked_model = inj_en;
  end

  // Locked divider: N edges a period, the state at the injection is position
  always @(posedge clk) if (locked_model) begin
    for (int j = 0; j < modulus; j++) begin
      #((j == 0) ? wrap_offset : 20.0 / modulus);
      show((position + j + 1) % modulus);
    end
  end

  always @(posedge clk) begin
    period++;
    #1;
    case (hit_mode)
      0: hit = (position == 1 || position == 2);
      1: hit = 1'b0;
      default: hit = 1'b1;
    endcase
    miss = (period < 16384 && miss_at[period]);
  end

  // Flag unknown outputs after reset
  always @(negedge clk) if ($time > 2) begin
    checks++;
    if ((^{band, code, pw, inj_en, nsel, step, div_rst, scramble, lock, lol, err, fsm, delta,
           prdata, pslverr}) === 1'bx) begin
      failures++;
      $display("FAIL unknown output at %0t: band %b code %b pw %b inj_en %b nsel %b step %b div_rst %b scramble %b lock %b lol %b err %b fsm %b delta %b prdata %b pslverr %b",
               $time, band, code, pw, inj_en, nsel, step, div_rst, scramble, lock, lol, err, fsm,
               delta, prdata, pslverr);
    end
  end

  // Register transfers
  // Each transfer starts 2 ns after a rising edge and ends 2 ns after the
  // edge that completes its access cycle.
  logic [7:0] read_value;
  logic       refused;

  task automatic transfer(input logic write, input logic [3:0] address, input logic [7:0] data);
    @(posedge clk) #2;
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = write;
    paddr   = address;
    pwdata  = data;
    @(posedge clk) #2;
    penable    = 1'b1;
    read_value = prdata;
    refused    = pslverr;
    @(posedge clk) #2;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic write(input logic [3:0] address, input logic [7:0] data);
    transfer(1'b1, address, data);
    check($sformatf("write of %0d to %0h accepted", data, address), refused, 0);
  endtask

  task automatic read(input logic [3:0] address);
    transfer(1'b0, address, 8'd0);
  endtask

  int track_shift = 10;
  int acquire_shift = 2;
  int band_start = 6;
  int code_start = 128;
  int frac_start = 0;

  // Reset, then preset through the registers
  task automatic start(input int ratio, input int from, input int mode);
    rst_n = 1'b0;
    locked_model = 1'b1;
    modulus = (ratio == 0) ? 8 : (ratio == 1) ? 10 : 12;
    position = from;
    hit_mode = mode;
    repeat (2) @(posedge clk);
    #3 rst_n = 1'b1;
    repeat (2) @(posedge clk);
    write(A_RATIO, modulus);
    write(A_BAND, band_start);
    write(A_CODE, code_start);
    write(A_FRAC, frac_start);
    write(A_PULSE, 2);
    write(A_GEAR, 16 * track_shift + acquire_shift);
    steps_seen = 0;
    write(A_CTRL, 8'h05);
  endtask

  task automatic wait_state(input logic [3:0] target, input int limit);
    for (int i = 0; i < limit && fsm != target; i++) begin
      @(posedge clk);
      #1;
    end
    #1;
  endtask

  int expected;
  int sum;
  longint acc_before;
  real    count_step;
  int     count_read;
  int base;
  int level_count [16];
  int bad_steps;
  int wrong_rise;
  int rise_total;
  int rise_last;
  real start_time;
  real lock_time;
  real frequency_error;
  int ratio_reset;

  initial begin
    $display("ctrl_tb: reset and register defaults");
    #1 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #1 check("fsm in reset", fsm, S_RESET);
    check("div_rst in reset", div_rst, 1);
    check("inj_en in reset", inj_en, 0);
    check("code in reset", code, 128);
    check("band in reset", band, 0);
    check("nsel in reset", nsel, 2);
    #3 rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #1 check("enable at reset starts BIAS", fsm, S_BIAS);
    check("div_rst released", div_rst, 0);
    read(A_CTRL);     check("CTRL reset", read_value, 8'h01);
    read(A_RATIO);    check("RATIO reset", read_value, 12);
    read(A_PULSE);    check("PULSE reset", read_value, 7);
    read(A_GEAR);     check("GEAR reset", read_value, 8'h95);
    read(A_LOCK);     check("LOCK reset", read_value, 8);
    read(A_BAND);     check("BAND reset", read_value, 0);
    read(A_CODE);     check("CODE reset", read_value, 128);
    read(A_FRAC);     check("FRAC reset", read_value, 0);
    read(A_STATUS);   check("STATUS in BIAS", read_value, 8'h10);
    read(A_BAND_NOW); check("BAND_NOW reset", read_value, 0);
    read(A_CODE_NOW); check("CODE_NOW reset", read_value, 128);
    read(A_DELTA);    check("DELTA reset", read_value, 0);
    read(A_CHECK);    check("CHECK reset reads the first step", read_value, 6);
    check("CHECK register resets to 0", u_dut.check_step, 0);

    $display("ctrl_tb: band and code follow the registers in BIAS");
    write(A_BAND, 3);
    write(A_CODE, 77);
    @(posedge clk) #1 check("band follows BAND", band, 3);
    check("code follows CODE", code, 77);
    check("still in BIAS", fsm, S_BIAS);
    check("injection off in BIAS", inj_en, 0);
    write(A_FRAC, 64);
    sum = 0;
    for (int i = 0; i < 64; i++) begin
      @(posedge clk) #2;
      sum += code;
    end
    check("code dithers by FRAC in BIAS", sum, 64 * 77 + 16);
    write(A_CODE, 200);
    @(posedge clk) #1 check("code follows a second CODE write", code >= 200 && code <= 201, 1);
    read(A_CODE_NOW); check("CODE_NOW follows CODE", read_value, 200);

    $display("ctrl_tb: register refusals");
    transfer(1'b0, 4'hD, 8'd0);
    check("read of 0xD refused", refused, 1);
    read(A_STATUS);
    check("refusal sets regerr", read_value[3], 1);
    read(A_STATUS);
    check("STATUS read clears regerr", read_value[3], 0);
    transfer(1'b1, A_DELTA, 8'd5);
    check("write to DELTA refused", refused, 1);
    transfer(1'b1, A_STATUS, 8'hFF);
    check("write to STATUS refused", refused, 1);
    check("refused STATUS write leaves state", fsm, S_BIAS);
    read(A_STATUS);
    check("regerr after read-only write", read_value[3], 1);
    transfer(1'b1, A_RATIO, 8'd9);
    check("RATIO 9 refused", refused, 1);
    transfer(1'b1, A_RATIO, 8'd0);
    check("RATIO 0 refused", refused, 1);
    check("refused RATIO keeps nsel", nsel, 2);
    check("refused RATIO keeps BIAS", fsm, S_BIAS);
    read(A_RATIO);
    check("refused RATIO keeps 12", read_value, 12);
    read(A_STATUS);
    check("regerr after bad RATIO", read_value[3], 1);
    transfer(1'b1, 4'hF, 8'd1);
    check("write to 0xF refused", refused, 1);
    write(A_LOCK, 8'hA5);
    read(A_LOCK);
    check("LOCK reads back", read_value, 8'hA5);

    $display("ctrl_tb: good RATIO write");
    @(posedge clk) #2;
    psel = 1'b1; pwrite = 1'b1; paddr = A_RATIO; pwdata = 8'd8;
    @(posedge clk) #2;
    penable = 1'b1;
    check("div_rst low before the write", div_rst, 0);
    @(posedge clk) #2;
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    check("RATIO write raises div_rst", div_rst, 1);
    check("RATIO 8 gives nsel 0", nsel, 0);
    check("RATIO write keeps BIAS", fsm, S_BIAS);
    @(posedge clk) #2;
    check("div_rst lasts one period", div_rst, 0);
    write(A_RATIO, 10);
    check("RATIO 10 gives nsel 1", nsel, 1);

    $display("ctrl_tb: idle and free-running modes");
    write(A_BAND, 9);
    write(A_CODE, 90);
    write(A_FRAC, 0);
    write(A_CTRL, 8'h00);
    #1 check("enable low gives IDLE", fsm, S_IDLE);
    @(posedge clk) #1;
    check("injection off in IDLE", inj_en, 0);
    check("band follows BAND in IDLE", band, 9);
    check("code follows CODE in IDLE", code, 90);
    write(A_CTRL, 8'h02);
    #1 check("freerun gives FREERUN", fsm, S_FREERUN);
    check("injection off in FREERUN", inj_en, 0);
    write(A_CODE, 91);
    @(posedge clk) #1 check("code follows CODE in FREERUN", code, 91);
    write(A_RATIO, 12);
    check("RATIO write keeps FREERUN", fsm, S_FREERUN);
    write(A_CTRL, 8'h01);
    #1 check("enable after freerun starts BIAS", fsm, S_BIAS);
    repeat (260) @(posedge clk);
    #1 check("BIAS lasts 256 periods", fsm, S_BAND);

    $display("ctrl_tb: scramble levels");
    for (int i = 0; i < 16; i++) level_count[i] = 0;
    for (int i = 0; i < 511; i++) begin
      @(negedge clk);
      level_count[scramble]++;
      @(posedge clk) #1;
      if (scramble == u_dut.lfsr[3:0] && i == 0) check("scramble is the LFSR", 1, 1);
    end
    check("scramble level 0 count", level_count[0], 31);
    for (int i = 1; i < 16; i++) check($sformatf("scramble level %0d count", i), level_count[i], 32);
    @(negedge clk) expected = scramble;
    #2 check("scramble holds at the falling edge", scramble, expected);
    @(posedge clk) #1 check("scramble moves at the rising edge", scramble != expected, 1);

    $display("ctrl_tb: preset");
    start(0, 5, 0);
    #1 check("CTRL preset write enters PRESET", fsm, S_PRESET);
    check("inj_en in PRESET", inj_en, 1);
    check("band preset", band, 6);
    check("pw in PRESET", pw, 7);
    check("accumulator preset", u_dut.acc, 128 * 1024);
    check("code preset", code, 128);
    @(posedge clk) #2;
    check("PRESET lasts one period", fsm, S_PHASE);

    // Search from every state at every ratio
    $display("ctrl_tb: phase search from every divider state");
    for (int ratio = 0; ratio < 3; ratio++) begin
      for (int from = 0; from < 8 + 2 * ratio; from++) begin
        start(ratio, from, 0);
        wait_state(S_TRACK, 40);
        expected = (from == 1) ? modulus : (from == 2) ? modulus + 1 :
                   (from == 0) ? modulus - 1 : from - 1;
        check($sformatf("N=%0d from %0d reaches TRACK", modulus, from), fsm, S_TRACK);
        check($sformatf("N=%0d from %0d ends in state 1", modulus, from), position, 1);
        check($sformatf("N=%0d from %0d step count", modulus, from), steps_seen, expected);
        check($sformatf("N=%0d from %0d lock", modulus, from), lock, 1);
        check($sformatf("N=%0d from %0d pw", modulus, from), pw, 2);
        check($sformatf("N=%0d from %0d nsel", modulus, from), nsel, ratio);
        repeat (20) @(posedge clk);
        #2 check($sformatf("N=%0d from %0d holds TRACK", modulus, from), fsm, S_TRACK);
        check($sformatf("N=%0d from %0d no loss", modulus, from), lol, 0);
      end
    end

    $display("ctrl_tb: phase search gives up");
    for (int mode = 1; mode < 3; mode++) begin
      start(1, 4, mode);
      wait_state(S_ERROR, 40);
      check($sformatf("hit stuck at %0d ends in ERROR", mode - 1), fsm, S_ERROR);
      check($sformatf("hit stuck at %0d steps N + 2", mode - 1), steps_seen, 12);
      check($sformatf("hit stuck at %0d err", mode - 1), err, 1);
      check($sformatf("hit stuck at %0d injection off", mode - 1), inj_en, 0);
    end
    read(A_STATUS);
    check("STATUS in ERROR", read_value, 8'h84);

    // Known window pairs
    $display("ctrl_tb: delta of known windows");
    start(0, 3, 0);
    wait_state(S_TRACK, 40);
    window_a_len = 37;
    window_b_len = 30;
    repeat (3) @(posedge clk);
    #2 check("delta of 37 and 30", $signed(delta), 7);
    read(A_DELTA);
    check("DELTA register", read_value, 7);
    window_a_len = 30;
    window_b_len = 37;
    repeat (3) @(posedge clk);
    #2 check("delta of 30 and 37", $signed(delta), -7);
    window_a_len = 150;
    window_b_len = 5;
    repeat (3) @(posedge clk);
    #2 check("delta saturates high", $signed(delta), 127);
    window_a_len = 5;
    window_b_len = 150;
    repeat (3) @(posedge clk);
    #2 check("delta saturates low", $signed(delta), -128);

    // Invalid stage code 10111 lies one bit from states 3 and 5 and reads as 3
    tdc_model = 1'b0;
    @(posedge clk) #5;
    cnt_a = 4'd8;
    ph_a  = to_ph(5'b01010);
    cnt_b = 4'd1;
    ph_b  = to_ph(5'b10111);
    repeat (3) @(posedge clk);
    #2 check("delta with invalid stage code", $signed(delta), -26);
    ph_b = to_ph(5'b11111);
    repeat (3) @(posedge clk);
    #2 check("delta with all stages high", $signed(delta), -22);
    tdc_model = 1'b1;

    // Sign and size of the update
    $display("ctrl_tb: sign and size of the update");
    window_a_len = 40;
    window_b_len = 40;
    track_shift = 4;
    start(0, 3, 0);
    wait_state(S_TRACK, 40);
    window_a_len = 30;
    window_b_len = 33;
    repeat (3) @(posedge clk);
    #2 acc_before = u_dut.acc;
    @(posedge clk) #2;
    check("slow ring raises the accumulator", u_dut.acc - acc_before, 3 * 64);
    repeat (20) @(posedge clk);
    #2 check("slow ring raises the code", code > 128, 1);
    window_a_len = 33;
    window_b_len = 30;
    repeat (3) @(posedge clk);
    #2 acc_before = u_dut.acc;
    @(posedge clk) #2;
    check("fast ring lowers the accumulator", u_dut.acc - acc_before, -3 * 64);

    // Acquire gear, forced into ACQUIRE
    write(A_GEAR, 16 * 4 + 1);
    force u_dut.state = S_ACQUIRE;
    repeat (2) @(posedge clk);
    #2 acc_before = u_dut.acc;
    @(posedge clk) #2;
    check("acquire gear update", u_dut.acc - acc_before, -3 * 512);
    release u_dut.state;
    window_a_len = 40;
    window_b_len = 40;

    // Saturation at both ends
    $display("ctrl_tb: accumulator saturation");
    code_start = 255;
    frac_start = 250;
    track_shift = 0;
    start(0, 3, 0);
    wait_state(S_TRACK, 40);
    check("no loss before the rail", lol, 0);
    window_a_len = 20;
    window_b_len = 60;
    repeat (4) @(posedge clk);
    #2 check("accumulator saturates high", u_dut.acc, 18'h3FFFF);
    check("code holds 255", code, 255);
    @(posedge clk) #2 check("high rail sets lol", lol, 1);
    check("high rail keeps TRACK", fsm, S_TRACK);
    window_a_len = 60;
    window_b_len = 20;
    repeat (12) @(posedge clk);
    #2 check("accumulator saturates low", u_dut.acc, 0);
    check("code holds 0", code, 0);
    window_a_len = 40;
    window_b_len = 40;
    start(0, 3, 0);
    wait_state(S_TRACK, 40);
    window_a_len = 60;
    window_b_len = 20;
    repeat (12) @(posedge clk);
    #2 check("low rail sets lol", lol, 1);
    window_a_len = 40;
    window_b_len = 40;

    // Modulator average over 1024 periods
    $display("ctrl_tb: modulator average");
    code_start = 100;
    frac_start = 75;
    track_shift = 10;
    start(0, 3, 0);
    wait_state(S_TRACK, 40);
    repeat (4) @(posedge clk);
    #2 check("accumulator holds its preset after the search", u_dut.acc, 100 * 1024 + 300);
    sum = 0;
    for (int i = 0; i < 1024; i++) begin
      @(posedge clk) #2;
      sum += code;
      if (code != 100 && code != 101) check("code next to the accumulator", code, 100);
    end
    check("modulator average", sum, 1024 * 100 + 300);

    // Code step through CTRL
    $display("ctrl_tb: code step");
    write(A_CHECK, 64);
    acc_before = u_dut.acc;
    write(A_CTRL, 8'h11);
    repeat (4) @(posedge clk);
    #2 check("step_up adds s once", u_dut.acc - acc_before, 4096);
    check("step keeps TRACK", fsm, S_TRACK);
    read(A_CTRL);
    check("step bits read 0", read_value, 8'h01);
    acc_before = u_dut.acc;
    write(A_CTRL, 8'h21);
    @(posedge clk) #2 check("step_down takes s once", u_dut.acc - acc_before, -4096);
    write(A_CHECK, 5);
    acc_before = u_dut.acc;
    write(A_CTRL, 8'h11);
    @(posedge clk) #2 check("step of 5/16 LSB", u_dut.acc - acc_before, 5 * 64);
    acc_before = u_dut.acc;
    write(A_CTRL, 8'h31);
    @(posedge clk) #2 check("both steps cancel", u_dut.acc - acc_before, 0);
    read(A_CHECK);
    check("CHECK reads a written step", read_value, 5);
    write(A_CHECK, 0);
    read(A_CHECK);
    check("CHECK 0 reads the first step before any FINE", read_value, 6);
    acc_before = u_dut.acc;
    write(A_CTRL, 8'h11);
    @(posedge clk) #2 check("step_up with CHECK 0 adds the first step", u_dut.acc - acc_before, 6 * 64);
    acc_before = u_dut.acc;
    write(A_CTRL, 8'h21);
    @(posedge clk) #2 check("step_down with CHECK 0 takes the first step", u_dut.acc - acc_before, -6 * 64);

    // Misses in TRACK
    $display("ctrl_tb: loss of lock");
    base = period;
    miss_at[base + 2] = 1'b1;
    miss_at[base + 18] = 1'b1;
    miss_at[base + 33] = 1'b1;
    while (period < base + 32) @(posedge clk);
    #2 check("misses 16 periods apart keep lock", lock, 1);
    check("misses 16 periods apart keep TRACK", fsm, S_TRACK);
    check("misses 16 periods apart keep lol clear", lol, 0);
    check("hit stays 1 beside the misses", hit, 1);
    while (period < base + 35) @(posedge clk);
    #2 check("misses 15 periods apart clear lock", lock, 0);
    check("misses 15 periods apart set lol", lol, 1);
    check("misses 15 periods apart rerun PHASE", fsm, S_PHASE);
    wait_state(S_TRACK, 40);
    check("phase search runs again", fsm, S_TRACK);
    check("lock again after the search", lock, 1);
    check("lol stays set", lol, 1);
    read(A_STATUS);
    check("STATUS in TRACK with lol", read_value, 8'h73);


    // Frequency counter beside the reference edge
    // The state reaches ctrl 0.5 ns before div_out, as a counter's own delay
    // would make it, and the wrap moves from 0.5 ns before to 0.5 ns after
    // the reference edge.
    $display("ctrl_tb: frequency counter wrap beside the reference edge");
    start(2, 3, 0);
    wait_state(S_TRACK, 40);
    count_lag = 0.5;
    wrong_rise = 0;
    for (int k = -5; k <= 5; k++) begin
      if (k < 0) begin
        position = 1;
        wrap_offset = 20.0 / modulus + 0.1 * k;
      end else begin
        position = 0;
        wrap_offset = (k == 0) ? 0.05 : 0.1 * k;
      end
      repeat (4) @(posedge clk);
      bad_steps = 0;
      for (int i = 0; i < 40; i++) begin
        @(posedge clk) #2;
        if (u_dut.count_step != modulus) bad_steps++;
        rise_total = modulus * u_dut.gray_to_binary(u_dut.rise_sync)
                   + ((u_dut.divider_state == 0) ? modulus - 1 : u_dut.divider_state - 1);
        rise_last = modulus * u_dut.cycles_now + u_dut.offset_now;
        if ((rise_total - rise_last) % (64 * modulus) != 0) wrong_rise++;
      end
      check($sformatf("count of %0d per period with the wrap at %0d00 ps", modulus, k), bad_steps, 0);
    end
    $display("ctrl_tb: the rising-edge count alone misreads %0d of 440 periods", wrong_rise);
    check("the rising-edge count alone misreads beside the wrap", wrong_rise > 0, 1);
    check("frequency check keeps TRACK", fsm, S_TRACK);
    check("frequency check keeps lol clear", lol, 0);
    count_lag = 0.0;
    wrap_offset = 1.0;
    position = 1;

    // Frequency check in TRACK
    $display("ctrl_tb: frequency check in TRACK");
    locked_model = 1'b0;
    for (int i = 0; i < 100 && lock; i++) @(posedge clk);
    #2 check("free-running ring in TRACK clears lock", lock, 0);
    check("free-running ring in TRACK sets lol", lol, 1);
    check("free-running ring in TRACK reruns PHASE", fsm, S_PHASE);
    locked_model = 1'b1;

    // Reference loss
    $display("ctrl_tb: reference loss");
    start(0, 3, 0);
    wait_state(S_TRACK, 40);
    check("TRACK before the loss", lock, 1);
    @(negedge clk) ref_running = 1'b0;
    #100 check("lol stays clear 100 ns into the loss", lol, 0);
    #400 check("lol set 500 ns into the loss", lol, 1);
    check("lock cleared during the loss", lock, 0);
    ref_running = 1'b1;
    repeat (3) @(posedge clk);
    #2 check("ref loss reruns PHASE", fsm, S_PHASE);
    wait_state(S_TRACK, 40);
    check("ref loss: back in TRACK", fsm, S_TRACK);
    check("ref loss: lock again", lock, 1);
    check("ref loss: lol stays set", lol, 1);
    repeat (200) @(posedge clk);
    #2 check("ref loss: TRACK holds after the return", fsm, S_TRACK);

    // Cold start to TRACK
    // The runs take a slow tuning gain at N = 12 (0.146 % per LSB, like
    // ss_hot) and a fast one at N = 10 and 12 (0.7 % per LSB, like ff_cold).
    follow_injection = 1'b1;
    code_driven = 1'b1;
    code_gain = 1.0;
    for (int run = 0; run < 3; run++) begin
      modulus = (run == 1) ? 10 : 12;
      tune_span = (run == 0) ? 0.36 : 1.6;
      $display("ctrl_tb: cold start at N = %0d, %0s tuning gain", modulus, (run == 0) ? "slow" : "fast");
      locked_model = 1'b0;
      lock_code = 1000.0;
      rst_n = 1'b0;
      hit_mode = 0;
      repeat (2) @(posedge clk);
      #3 rst_n = 1'b1;
      start_time = $realtime;
      repeat (3) @(posedge clk);
      write(A_RATIO, modulus);
      wait_state(S_FINE, 800);
      check($sformatf("N=%0d BIAS then BAND then FINE", modulus), fsm, S_FINE);
      check($sformatf("N=%0d BAND keeps the nearer band", modulus), band, (modulus == 12) ? 4 : 6);
      wait_state(S_PHASE, 2000);
      check($sformatf("N=%0d FINE ends in PHASE", modulus), fsm, S_PHASE);
      check($sformatf("N=%0d FINE first time", modulus), u_dut.retries, 0);
      lock_code = filtered_code;
      frequency_error = (ring_frequency(band, filtered_code) * 20.0 / modulus - 1.0) * 100.0;
      $display("ctrl_tb: FINE leaves band %0d, code %0.2f, %0.3f %% from the target", band, filtered_code, frequency_error);
      check($sformatf("N=%0d FINE residual within 0.1 %%", modulus), (frequency_error < 0.1) && (frequency_error > -0.1), 1);

      // Check the count difference against the ring model
      // The two codes are FINE's result and its neighbour, 128 periods each,
      // so the count difference is 128 N times the gain per LSB. Each count
      // reads within one cycle, so the difference reads within two.
      count_step = 128.0 * modulus * (ring_frequency(band, $floor(filtered_code) + 1.0)
                                      / ring_frequency(band, $floor(filtered_code)) - 1.0);
      count_read = u_dut.gain_count;
      $display("ctrl_tb: count difference %0d for %.2f predicted, derived step %0d/16 LSB",
               count_read, count_step, derived_step(count_read));
      check($sformatf("N=%0d %0s gain: count difference within two of the prediction", modulus, (run == 0) ? "slow" : "fast"),
            (count_read <= ((count_step < 3.0) ? 3.0 : count_step) + 2.0) &&
            (count_read >= ((count_step < 3.0) ? 3.0 : count_step) - 2.0), 1);
      if (run == 0) check("N=12 slow gain: derived step 16/16 LSB", derived_step(count_read), 16);
      else check($sformatf("N=%0d fast gain: derived step 5 to 8/16 LSB", modulus),
                 derived_step(count_read) >= 5 && derived_step(count_read) <= 8, 1);
      read(A_CHECK);
      check($sformatf("N=%0d CHECK reads the derived step", modulus), read_value, derived_step(count_read));
      acc_before = u_dut.acc;
      wait_state(S_CHECK, 40);
      check($sformatf("N=%0d PHASE goes on to CHECK", modulus), fsm, S_CHECK);

      // Check both CHECK levels at the derived step and the threshold
      repeat (8) @(posedge clk);
      #2 check($sformatf("N=%0d CHECK level up by the derived step", modulus), u_dut.acc - acc_before,
               derived_step(count_read) * 64);
      check($sformatf("N=%0d CHECK needs s times the count difference", modulus), u_dut.check_needed,
            derived_step(count_read) * count_read);
      repeat (320) @(posedge clk);
      #2 check($sformatf("N=%0d CHECK level down by the derived step", modulus), u_dut.acc - acc_before,
               -derived_step(count_read) * 64);
      wait_state(S_ACQUIRE, 400);
      check($sformatf("N=%0d CHECK passes into ACQUIRE", modulus), fsm, S_ACQUIRE);
      wait_state(S_TRACK, 1200);
      check($sformatf("N=%0d ACQUIRE ends in TRACK", modulus), fsm, S_TRACK);
      check($sformatf("N=%0d cold start lock", modulus), lock, 1);
      check($sformatf("N=%0d cold start no loss", modulus), lol, 0);
      lock_time = ($realtime - start_time) / 1000.0;
      $display("ctrl_tb: cold start locked %0.1f us after reset release", lock_time);
      check($sformatf("N=%0d cold start within 100 us", modulus), lock_time < 100.0, 1);
      repeat (300) @(posedge clk);
      #2 check($sformatf("N=%0d cold start holds TRACK", modulus), fsm, S_TRACK);
    end

    // RATIO write in TRACK
    write(A_RATIO, 12);
    check("RATIO write in TRACK restarts at BAND", fsm, S_BAND);
    check("RATIO write clears lock", lock, 0);
    check("RATIO write stops the injection", inj_en, 0);
    check("RATIO write pulses div_rst", div_rst, 1);

    // CHECK that sees no response
    $display("ctrl_tb: CHECK without a response at N = 8");
    code_gain = 0.0;
    tune_span = 0.36;
    rst_n = 1'b0;
    modulus = 8;
    repeat (2) @(posedge clk);
    #3 rst_n = 1'b1;
    repeat (3) @(posedge clk);
    write(A_RATIO, 8);
    wait_state(S_PHASE, 3000);
    frequency_error = (ring_frequency(band, filtered_code) / 0.4 - 1.0) * 100.0;
    $display("ctrl_tb: FINE leaves band %0d, code %0.2f, %0.3f %% from the target", band, filtered_code, frequency_error);
    check("N=8 FINE residual within 0.1 %", (frequency_error < 0.1) && (frequency_error > -0.1), 1);
    check("N=8 FINE first time", u_dut.retries, 0);
    wait_state(S_CHECK, 40);
    wait_state(S_PHASE, 700);
    check("first failed CHECK reruns PHASE", fsm, S_PHASE);
    wait_state(S_CHECK, 40);
    wait_state(S_BAND, 700);
    check("second failed CHECK restarts BAND", fsm, S_BAND);
    check("failed CHECK keeps lock clear", lock, 0);
    wait_state(S_ERROR, 20000);
    check("CHECK failing every time ends in ERROR", fsm, S_ERROR);
    check("ERROR after CHECK sets err", err, 1);
    check("ERROR after CHECK stops the injection", inj_en, 0);

    // No band holds the target
    $display("ctrl_tb: target beyond the bands");
    code_gain = 1.0;
    for (int side = 0; side < 2; side++) begin
      ring_scale = (side == 0) ? 0.5 : 4.0;
      rst_n = 1'b0;
      modulus = 12;
      repeat (2) @(posedge clk);
      #3 rst_n = 1'b1;
      wait_state(S_ERROR, 4000);
      check($sformatf("ring %0s: ERROR", side ? "too fast" : "too slow"), fsm, S_ERROR);
      check($sformatf("ring %0s: err", side ? "too fast" : "too slow"), err, 1);
      check($sformatf("ring %0s: injection off", side ? "too fast" : "too slow"), inj_en, 0);
      check($sformatf("ring %0s: band", side ? "too fast" : "too slow"), band, side ? 15 : 0);
      read(A_STATUS);
      check($sformatf("ring %0s: STATUS", side ? "too fast" : "too slow"), read_value, 8'h84);
    end
    ring_scale = 1.0;
    follow_injection = 1'b0;
    code_driven = 1'b0;

    if (failures == 0) $display("ctrl_tb: PASS, %0d checks", checks);
    else               $display("ctrl_tb: FAIL, %0d of %0d checks failed", failures, checks);
    $finish;
  end

endmodule
