// ctrl testbench
`timescale 1ns/1ps

module ctrl_tb;

  localparam logic [3:0] S_RESET   = 4'd0;
  localparam logic [3:0] S_BIAS    = 4'd1;
  localparam logic [3:0] S_BAND    = 4'd2;
  localparam logic [3:0] S_PHASE   = 4'd4;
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
  logic       rst_n = 1'b0;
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

  // Clock
  always #10 clk = ~clk;

  // GRO model: window A ends 5 ns after the rising edge, window B 5 ns after the falling edge
  int  phase = 0;
  int  window_a_len = 40;
  int  window_b_len = 40;
  bit  tdc_model = 1'b1;
  bit  stretch_b = 1'b0;

  always @(posedge clk) if (tdc_model) begin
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
  int  modulus = 8;
  int  position = 0;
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
  always @(negedge clk) if ($time > 1) begin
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
  int base;
  int level_count [16];
  int ratio_reset;

  initial begin
    $display("ctrl_tb: reset and register defaults");
    rst_n = 1'b0;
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
    read(A_CHECK);    check("CHECK reset", read_value, 16);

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
    check("RATIO write restarts at BAND", fsm, S_BAND);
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
    repeat (2) @(posedge clk);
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
    #2 check("step_down takes s once", u_dut.acc - acc_before, -4096);
    write(A_CHECK, 5);
    acc_before = u_dut.acc;
    write(A_CTRL, 8'h11);
    #2 check("step of 5/16 LSB", u_dut.acc - acc_before, 5 * 64);
    acc_before = u_dut.acc;
    write(A_CTRL, 8'h31);
    #2 check("both steps cancel", u_dut.acc - acc_before, 0);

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

    if (failures == 0) $display("ctrl_tb: PASS, %0d checks", checks);
    else               $display("ctrl_tb: FAIL, %0d of %0d checks failed", failures, checks);
    $finish;
  end

endmodule
