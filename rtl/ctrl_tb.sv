// ctrl testbench
`timescale 1ns/1ps

module ctrl_tb;

  localparam logic [3:0] S_RESET   = 4'd0;
  localparam logic [3:0] S_PHASE   = 4'd4;
  localparam logic [3:0] S_ACQUIRE = 4'd6;
  localparam logic [3:0] S_TRACK   = 4'd7;
  localparam logic [3:0] S_ERROR   = 4'd8;
  localparam logic [3:0] S_PRESET  = 4'd10;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] cnt_a = 4'd0;
  logic [4:0] ph_a = 5'b01010;
  logic [3:0] cnt_b = 4'd0;
  logic [4:0] ph_b = 5'b01010;
  logic       hit = 1'b0;
  logic       div_out = 1'b0;
  logic [5:0] div_state = 6'd0;
  logic [1:0] cfg_nsel = 2'd0;
  logic [2:0] cfg_pw = 3'd2;
  logic       cfg_preset = 1'b1;
  logic [3:0] cfg_band = 4'd6;
  logic [7:0] cfg_code = 8'd128;
  logic [9:0] cfg_frac = 10'd0;
  logic [3:0] cfg_acq_shift = 4'd2;
  logic [3:0] cfg_trk_shift = 4'd10;
  logic       kick = 1'b0;

  logic [3:0] band;
  logic [7:0] code;
  logic [2:0] pw;
  logic       inj_en;
  logic [1:0] nsel;
  logic       step;
  logic       div_rst;
  logic       lock;
  logic       lol;
  logic       err;
  logic [3:0] fsm;
  logic [7:0] delta;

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
    if (period < 16384 && miss_at[period]) hit = 1'b0;
  end

  // Flag unknown outputs after reset
  always @(negedge clk) if ($time > 1) begin
    checks++;
    if ((^{band, code, pw, inj_en, nsel, step, div_rst, lock, lol, err, fsm, delta}) === 1'bx) begin
      failures++;
      $display("FAIL unknown output at %0t: band %b code %b pw %b inj_en %b nsel %b step %b div_rst %b lock %b lol %b err %b fsm %b delta %b",
               $time, band, code, pw, inj_en, nsel, step, div_rst, lock, lol, err, fsm, delta);
    end
  end

  task automatic start(input int ratio, input int from, input int mode);
    rst_n = 1'b0;
    cfg_nsel = ratio;
    modulus = (ratio == 0) ? 8 : (ratio == 1) ? 10 : 12;
    position = from;
    hit_mode = mode;
    steps_seen = 0;
    repeat (2) @(posedge clk);
    #3 rst_n = 1'b1;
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

  initial begin
    $display("ctrl_tb: reset and preset");
    start(0, 5, 0);
    check("fsm in reset", fsm, S_RESET);
    check("div_rst in reset", div_rst, 1);
    check("inj_en in reset", inj_en, 0);
    wait_state(S_PRESET, 10);
    check("reaches PRESET", fsm, S_PRESET);
    check("div_rst released", div_rst, 0);
    check("inj_en in PRESET", inj_en, 1);
    check("band preset", band, 6);
    check("pw in PRESET", pw, 7);
    check("accumulator preset", u_dut.acc, 128 * 1024);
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
        check($sformatf("N=%0d from %0d pw", modulus, from), pw, cfg_pw);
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

    // Known window pairs
    $display("ctrl_tb: delta of known windows");
    start(0, 3, 0);
    wait_state(S_TRACK, 40);
    window_a_len = 37;
    window_b_len = 30;
    repeat (3) @(posedge clk);
    #2 check("delta of 37 and 30", $signed(delta), 7);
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
    cfg_trk_shift = 4;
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

    // Acquire gear, forced because no transition leads to ACQUIRE yet
    cfg_acq_shift = 1;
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
    cfg_code = 255;
    cfg_frac = 1000;
    cfg_trk_shift = 0;
    start(0, 3, 0);
    wait_state(S_TRACK, 40);
    window_a_len = 20;
    window_b_len = 60;
    repeat (4) @(posedge clk);
    #2 check("accumulator saturates high", u_dut.acc, 18'h3FFFF);
    check("code holds 255", code, 255);
    window_a_len = 60;
    window_b_len = 20;
    repeat (12) @(posedge clk);
    #2 check("accumulator saturates low", u_dut.acc, 0);
    check("code holds 0", code, 0);
    window_a_len = 40;
    window_b_len = 40;

    // Modulator average over 1024 periods
    $display("ctrl_tb: modulator average");
    cfg_code = 100;
    cfg_frac = 300;
    cfg_trk_shift = 10;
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

    // Kick adds 4 once per rising edge
    $display("ctrl_tb: kick");
    acc_before = u_dut.acc;
    #3 kick = 1'b1;
    repeat (6) @(posedge clk);
    #3 kick = 1'b0;
    repeat (4) @(posedge clk);
    #2 check("kick adds 4 once", u_dut.acc - acc_before, 4096);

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
    while (period < base + 35) @(posedge clk);
    #2 check("misses 15 periods apart clear lock", lock, 0);
    check("misses 15 periods apart set lol", lol, 1);
    check("misses 15 periods apart rerun PHASE", fsm, S_PHASE);
    wait_state(S_TRACK, 40);
    check("phase search runs again", fsm, S_TRACK);
    check("lock again after the search", lock, 1);
    check("lol stays set", lol, 1);

    // Preset off holds RESET
    $display("ctrl_tb: preset off");
    cfg_preset = 1'b0;
    start(0, 3, 0);
    repeat (10) @(posedge clk);
    #2 check("preset off stays in RESET", fsm, S_RESET);
    check("preset off keeps injection off", inj_en, 0);

    if (failures == 0) $display("ctrl_tb: PASS, %0d checks", checks);
    else               $display("ctrl_tb: FAIL, %0d of %0d checks failed", failures, checks);
    $finish;
  end

endmodule
