// Gabilo logic bench
`timescale 1fs/1fs

module logic_tb;

  // Register addresses
  localparam logic [3:0] REG_CTRL     = 4'h0;
  localparam logic [3:0] REG_RATIO    = 4'h1;
  localparam logic [3:0] REG_PULSE    = 4'h2;
  localparam logic [3:0] REG_GEAR     = 4'h3;
  localparam logic [3:0] REG_LOCK     = 4'h4;
  localparam logic [3:0] REG_BAND     = 4'h5;
  localparam logic [3:0] REG_CODE     = 4'h6;
  localparam logic [3:0] REG_FRAC     = 4'h7;
  localparam logic [3:0] REG_STATUS   = 4'h8;
  localparam logic [3:0] REG_BAND_NOW = 4'h9;
  localparam logic [3:0] REG_CODE_NOW = 4'hA;
  localparam logic [3:0] REG_DELTA    = 4'hB;
  localparam logic [3:0] REG_CHECK    = 4'hC;

  // Sequencer states
  localparam int S_RESET   = 0;
  localparam int S_BIAS    = 1;
  localparam int S_BAND    = 2;
  localparam int S_FINE    = 3;
  localparam int S_PHASE   = 4;
  localparam int S_CHECK   = 5;
  localparam int S_ACQUIRE = 6;
  localparam int S_TRACK   = 7;
  localparam int S_ERROR   = 8;
  localparam int S_FREERUN = 9;
  localparam int S_PRESET  = 10;
  localparam int S_IDLE    = 11;

  localparam real T_REF = 20.0e6;
  localparam real NS = 1.0e6;

  // ctrl ports
  logic       rst_n = 1'b0;
  logic       clk;
  logic [3:0] cnt_a, cnt_b;
  logic [4:0] ph_a, ph_b;
  logic       hit, miss, div_out;
  logic [5:0] div_state;
  logic       psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0] paddr = 4'd0;
  logic [7:0] pwdata = 8'd0;
  logic [3:0] band;
  logic [7:0] code;
  logic [2:0] pw;
  logic       inj_en;
  logic [1:0] nsel;
  logic       step, div_rst;
  logic [3:0] scramble;
  logic       lock, lol, err;
  logic [3:0] fsm;
  logic [7:0] delta;
  logic [7:0] prdata;
  logic       pslverr;

  ctrl dut (
    .clk, .rst_n, .cnt_a, .ph_a, .cnt_b, .ph_b, .hit, .miss, .div_out, .div_state,
    .psel, .penable, .pwrite, .paddr, .pwdata,
    .band, .code, .pw, .inj_en, .nsel, .step, .div_rst, .scramble, .lock, .lol, .err,
    .fsm, .delta, .prdata, .pslverr);

  gabilo_analog analog (
    .band, .code, .pw, .inj_en, .nsel, .step, .div_rst, .scramble,
    .clk, .cnt_a, .ph_a, .cnt_b, .ph_b, .hit, .miss, .div_out, .div_state);

  // Case results
  string case_name;
  int    seed = 1;
  int    checks = 0;
  int    failures = 0;
  int    error_case = 0;
  int    ratio = 12;
  real   target = 600.0e6;
  real   natural_error = 0.0;
  int    settle_periods = 3000;

  // Choose a string, because Icarus drops string operands of ?:
  function automatic string pick(input bit condition, input string chosen, input string other);
    if (condition) return chosen;
    return other;
  endfunction

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (!ok) failures++;
    $display("%s %s: %s: %s", ok ? "PASS" : "FAIL", case_name, name, detail);
  endtask

  // CHECK levels as the ring frequency over each sum
  real   level_sum[2] = '{0.0, 0.0};
  int    level_count[2] = '{0, 0};
  real   check_level = 0.0;
  real   check_level_worst = 0.0;

  // Period monitor
  // Sampled 5 ns after each reference edge, when ctrl's outputs of that
  // edge and the injection's place in ring time are both settled.
  event sampled;
  int   period = 0;
  bit   released = 1'b0;
  bit   unknown_seen = 1'b0;
  int   false_lock_run = 0;
  int   false_lock_worst = 0;
  int   last_injections = 0;
  bit   injected = 1'b0;
  int   fsm_last = -1;
  int   fsm_seen [0:15];
  int   check_to_acquire = 0;
  int   phase_exit_wait = 0;
  int   phase_exits = 0;
  int   phase_misses = 0;
  int   fine_exits = 0;
  real  fine_residual = 0.0;
  int   fine_band = -1;
  real  code_sum = 0.0;
  int   code_count = 0;

  always @(analog.period_tick) begin
    #(5.0 * NS);
    period++;
    injected = analog.injections != last_injections;
    last_injections = analog.injections;

    // Flag unknown outputs once
    if (released && !unknown_seen &&
        (^{band, code, pw, inj_en, nsel, step, div_rst, scramble, lock, lol, err, fsm, delta}) === 1'bx) begin
      unknown_seen = 1'b1;
      $display("FAIL %s: unknown output at period %0d: %b", case_name, period,
               {band, code, pw, inj_en, nsel, step, div_rst, scramble, lock, lol, err, fsm, delta});
      failures++;
    end

    // Count periods of lock held on a wrong window
    if (lock === 1'b1 && analog.ref_on && injected &&
        (!analog.in_window || analog.cycles_last != ratio)) false_lock_run++;
    else false_lock_run = 0;
    if (false_lock_run > false_lock_worst) false_lock_worst = false_lock_run;

    // Check where PHASE left the injection, three periods after it ends
    if (phase_exit_wait > 0) begin
      phase_exit_wait--;
      if (phase_exit_wait == 0 && !analog.window_missed) begin
        phase_exits++;
        if (!analog.in_window) begin
          phase_misses++;
          if (phase_misses <= 5) begin
            failures++;
            $display("FAIL %s: PHASE at period %0d left the injection outside window A (state %0d)",
                     case_name, period - 3, analog.state_at_injection);
          end
        end
      end
    end

    // Log sequencer changes
    if (released && fsm !== fsm_last) begin
      if (fsm_last == S_PHASE && (fsm == S_CHECK || fsm == S_TRACK)) phase_exit_wait = 3;
      $display("  period %0d: fsm %0d, band %0d, code %0d, lock %b, lol %b, err %b",
               period, fsm, band, code, lock, lol, err);
      if (fsm_last == S_CHECK && fsm == S_ACQUIRE) check_to_acquire++;
      if (fsm_last == S_CHECK) begin
        check_level = (level_sum[0] / level_count[0] - level_sum[1] / level_count[1]) / 2.0
                      / (level_sum[0] + level_sum[1]) * (level_count[0] + level_count[1]);
        if (check_level > check_level_worst) check_level_worst = check_level;
        $display("  period %0d: CHECK difference %0d against %0d needed, step %0d/16 LSB, count difference %0d, levels +-%.4f %%",
                 period, dut.delta_sum, dut.check_needed, dut.step_used, dut.gain_count, check_level * 100.0);
        level_sum[0] = 0.0;
        level_sum[1] = 0.0;
        level_count[0] = 0;
        level_count[1] = 0;
      end
      if (fsm_last == S_FINE && fsm != S_FINE) begin
        fine_exits++;
        fine_band = band;
        code_sum = 0.0;
        code_count = 0;
      end
      fsm_last = fsm;
      if ((^fsm) !== 1'bx) fsm_seen[fsm]++;
    end

    // Average the ring frequency over each CHECK level's sum
    if (fsm == S_CHECK && dut.in_window) begin
      level_sum[dut.substep[0]] += analog.frequency_now();
      level_count[dut.substep[0]]++;
    end

    // Average the code after FINE for its residual
    if (fine_exits > 0 && fsm == S_PHASE) begin
      code_sum += code;
      code_count++;
      fine_residual = analog.frequency_at(fine_band, code_sum / code_count / 255.0) / target - 1.0;
    end
    -> sampled;
  end

  task automatic wait_periods(input int count);
    repeat (count) @(sampled);
  endtask

  // Register port
  task automatic apb(input bit write, input logic [3:0] address, input logic [7:0] data,
                     output logic [7:0] read_data, output bit refused);
    @(posedge clk);
    #(1.0 * NS);
    psel = 1'b1;
    penable = 1'b0;
    pwrite = write;
    paddr = address;
    pwdata = data;
    @(posedge clk);
    #(1.0 * NS);
    penable = 1'b1;
    @(negedge clk);
    read_data = prdata;
    refused = pslverr;
    @(posedge clk);
    #(1.0 * NS);
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    logic [7:0] unused;
    bit refused;
    apb(1'b1, address, data, unused, refused);
    if (refused) check($sformatf("write 0x%0h to register %0d", data, address), 1'b0, "refused");
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] data);
    bit refused;
    apb(1'b0, address, 8'd0, data, refused);
    if (refused) check($sformatf("read of register %0d", address), 1'b0, "refused");
  endtask

  // Ratio bits and lock range
  function automatic real lock_range(input int n);
    case (n)
      8:       lock_range = 0.0129;
      10:      lock_range = 0.0097;
      default: lock_range = 0.0086;
    endcase
  endfunction

  function automatic int nearest_band(input real frequency);
    real best, distance;
    nearest_band = 0;
    best = 1.0e9;
    for (int b = 0; b < 16; b++) begin
      distance = $ln(analog.band_middle(b) / frequency);
      if (distance < 0) distance = -distance;
      if (distance < best) begin
        best = distance;
        nearest_band = b;
      end
    end
  endfunction

  // Start the model and release reset
  task automatic power_up(input int n, input real ring_phase);
    ratio = n;
    target = n * 50.0e6;
    rst_n = 1'b0;
    analog.start_ring(ring_phase);
    wait_periods(3);
    @(posedge clk);
    #(1.0 * NS);
    rst_n = 1'b1;
    released = 1'b1;

    // Wait out the reset synchroniser before the first transfer
    wait_periods(3);
  endtask

  // Cold start from reset at a ratio
  task automatic cold_start(input int n, output int enable_period);
    logic [7:0] unused;
    power_up(n, $itor($urandom(seed) % 1000) / 1000.0);
    if (n != 12) begin
      write_register(REG_CTRL, 8'h00);
      write_register(REG_RATIO, n[7:0]);
      write_register(REG_CTRL, 8'h01);
    end
    enable_period = period;
  endtask

  // Preset start in a lock state
  // The ring is placed so that the first injection meets it phase_error
  // cycles past the pair-0 crossing of that lock state, and vfine starts
  // at the filtered mean of the preset code.
  task automatic preset_start(input int n, input real frequency_error, input int lock_state,
                              input real phase_error, input int preset_band);
    real level_value, code_value;
    int  code_whole, fraction;
    if (preset_band < 0) preset_band = nearest_band(target);
    level_value = analog.level_for(preset_band, target * (1.0 + frequency_error));
    code_value = level_value * 255.0;
    code_whole = $rtoi($floor(code_value));
    fraction = $rtoi((code_value - code_whole) * 256.0 + 0.5);
    if (fraction > 255) begin
      code_whole++;
      fraction = 0;
    end
    if (n != 12) write_register(REG_RATIO, n[7:0]);
    write_register(REG_BAND, preset_band[7:0]);
    write_register(REG_CODE, code_whole[7:0]);
    write_register(REG_FRAC, fraction[7:0]);
    write_register(REG_CTRL, 8'h05);
    analog.dac_start = (code_whole + fraction / 256.0) / 255.0;
    analog.dac_target = analog.dac_start;
    analog.dac_time = $realtime;
    analog.align_ring(0.25 + 0.5 * lock_state + phase_error);
    $display("  preset: N %0d, band %0d, code %0d + %0d/256, frequency error %.4f %%, lock state %0d",
             n, preset_band, code_whole, fraction, frequency_error * 100.0, lock_state);
  endtask

  // Wait for a condition on the outputs, one sample a period
  task automatic wait_lock(input int limit, output int took);
    took = -1;
    for (int i = 0; i < limit; i++) begin
      @(sampled);
      if (lock === 1'b1) begin
        took = i + 1;
        return;
      end
    end
  endtask

  task automatic wait_unlock(input int limit, output int took);
    took = -1;
    for (int i = 0; i < limit; i++) begin
      @(sampled);
      if (lock !== 1'b1) begin
        took = i + 1;
        return;
      end
    end
  endtask

  task automatic wait_state(input int state, input int limit, output int took);
    took = -1;
    for (int i = 0; i < limit; i++) begin
      @(sampled);
      if (fsm === state) begin
        took = i + 1;
        return;
      end
    end
  endtask

  // Hold lock and check every period
  task automatic hold(input string name, input int count, input bit allow_lol);
    int unlocked, outside, wrong_count, lol_rise;
    bit lol_before;
    real frequency_sum;
    unlocked = 0;
    outside = 0;
    wrong_count = 0;
    lol_rise = 0;
    lol_before = lol;
    frequency_sum = 0.0;
    for (int i = 0; i < count; i++) begin
      @(sampled);
      if (lock !== 1'b1) unlocked++;
      if (!analog.in_window) outside++;
      if (analog.cycles_last != ratio) wrong_count++;
      if (lol === 1'b1 && !lol_before) lol_rise++;
      lol_before = lol;
      frequency_sum += analog.frequency_now();
    end
    check({name, ": lock held"}, unlocked == 0 && (allow_lol || lol_rise == 0),
          $sformatf("%0d periods, %0d without lock, %0d lol rises", count, unlocked, lol_rise));
    check({name, ": injection in window A with N cycles"}, outside == 0 && wrong_count == 0,
          $sformatf("%0d periods outside window A, %0d periods without %0d cycles", outside, wrong_count, ratio));
    natural_error = frequency_sum / count / target - 1.0;
  endtask

  // Check the natural frequency after a hold
  task automatic check_natural(input string name);
    real limit;
    limit = lock_range(ratio) / 3.0;
    check({name, ": natural frequency within a third of the lock range"},
          natural_error < limit && natural_error > -limit,
          $sformatf("%+.4f %% against +-%.3f %%", natural_error * 100.0, limit * 100.0));
  endtask

  // Slip the divider against the injection
  task automatic force_slip(input int cycles);
    #(1.0 * NS);
    $display("  period %0d: %s slip of %0d cycle", period, pick(cycles > 0, "late", "early"),
             cycles > 0 ? cycles : -cycles);
    analog.slip(cycles);
  endtask

  // Lose lock after a disturbance and find it again
  task automatic expect_relock(input string name, input int loss_limit, input int relock_limit);
    int took;
    wait_unlock(loss_limit, took);
    check({name, ": lock cleared"}, took > 0,
          pick(took > 0, $sformatf("after %0d periods, lol %b", took, lol), $sformatf("still set after %0d periods", loss_limit)));
    check({name, ": lol set"}, lol === 1'b1, $sformatf("lol %b", lol));
    wait_lock(relock_limit, took);
    check({name, ": lock regained"}, took > 0,
          pick(took > 0, $sformatf("after %0d periods", took), $sformatf("not within %0d periods", relock_limit)));
    if (took > 0) hold({name, " after relock"}, 100, 1'b1);
  endtask

  // Bring a preset start into lock
  task automatic preset_lock(input string name, input int n, input int lock_state, input real delay);
    int took;
    analog.divider_delay = delay;
    power_up(n, 0.0);
    preset_start(n, 2.0e-4, lock_state, 0.05, -1);
    wait_state(S_TRACK, 120, took);
    check({name, ": preset reaches TRACK"}, took > 0 && lock === 1'b1,
          pick(took > 0, $sformatf("after %0d periods, lock %b", took, lock), $sformatf("TRACK not reached in 120 periods")));
  endtask

  // Cases

  task automatic case_cold(input int n);
    int enable_period, took;
    cold_start(n, enable_period);
    wait_lock(5000, took);
    check("lock within 100 us", took > 0,
          pick(took > 0, $sformatf("%.1f us", took * 0.02), $sformatf("no lock in 5000 periods")));
    if (took <= 0) return;
    check("band nearest the target", band == nearest_band(target),
          $sformatf("band %0d, nearest %0d", band, nearest_band(target)));
    check("FINE residual within a third of the lock range",
          fine_exits > 0 && fine_residual < lock_range(n) / 3.0 && fine_residual > -lock_range(n) / 3.0,
          $sformatf("%+.4f %% in band %0d", fine_residual * 100.0, fine_band));
    check("CHECK passed into ACQUIRE", check_to_acquire > 0, $sformatf("%0d passes", check_to_acquire));
    hold("settled", 300, 1'b0);
    check_natural("settled");
    check("code inside 15 to 85 % of the fine range", code >= 38 && code <= 217, $sformatf("code %0d", code));
  endtask

  // Target at a share of the way from band 4's middle to band 5's
  task automatic case_band_position(input real position);
    int enable_period, took, expected;
    analog.ring_scale = 600.0e6 / (analog.band_middle(4) * $pow(1.08, -position));
    expected = position < 0.5 ? 4 : 5;
    cold_start(12, enable_period);
    wait_lock(5000, took);
    check("lock within 100 us", took > 0,
          pick(took > 0, $sformatf("%.1f us", took * 0.02), $sformatf("no lock in 5000 periods")));
    if (took <= 0) return;
    check("nearer band kept", band == expected, $sformatf("band %0d, nearer %0d", band, expected));
    hold("settled", 200, 1'b0);
    check_natural("settled");
  endtask

  // Target that no band holds
  task automatic case_beyond(input int n, input real scale);
    int enable_period, took, injections_before;
    logic [7:0] status;
    analog.ring_scale = scale;
    cold_start(n, enable_period);
    for (int i = 0; i < 6000 && err !== 1'b1; i++) @(sampled);
    check("err rises", err === 1'b1, $sformatf("err %b after %0d periods", err, period - enable_period));
    if (err !== 1'b1) return;
    injections_before = analog.injections;
    wait_periods(100);
    check("ERROR holds with injection off and lock clear",
          fsm == S_ERROR && inj_en == 1'b0 && analog.injections == injections_before && lock == 1'b0 && err == 1'b1,
          $sformatf("fsm %0d, inj_en %b, %0d injections, lock %b", fsm, inj_en, analog.injections - injections_before, lock));
    read_register(REG_STATUS, status);
    check("STATUS shows err", status[2] == 1'b1 && status[0] == 1'b0, $sformatf("STATUS 0x%02h", status));
    if (failures == 0) error_case = 1;
  endtask

  // FINE that ends within 1/16 of the top rail
  // Band 4's fine curve tops out just above the target, 0.32 of a band step
  // above its middle, so FINE rails there and band 3 must be tried.
  task automatic case_fine_rail();
    int enable_period, took;
    analog.top_gain = 0.085;
    analog.ring_scale = 600.0e6 / (analog.band_middle(4) * $pow(1.08, 0.32));
    cold_start(12, enable_period);
    wait_lock(5000, took);
    check("lock within 100 us", took > 0,
          pick(took > 0, $sformatf("%.1f us", took * 0.02), $sformatf("no lock in 5000 periods")));
    if (took <= 0) return;
    check("next band after the rail", band == 3, $sformatf("band %0d, code %0d, FINE exits %0d", band, code, fine_exits));
    hold("settled", 200, 1'b0);
    check_natural("settled");
  endtask

  // Reference drop-out and return
  task automatic case_dropout();
    int took;
    preset_lock("preset", 12, 0, 300.0e3);
    hold("before drop-out", 100, 1'b0);
    analog.ring_scale = 1.002;
    analog.ref_on = 1'b0;
    wait_periods(250);
    check("lol set while the reference is away", lol === 1'b1, $sformatf("lol %b", lol));
    analog.ring_scale = 1.0;
    analog.ref_on = 1'b1;
    wait_lock(2000, took);
    for (int i = 0; i < 3000 && !(lock === 1'b1 && analog.in_window && fsm == S_TRACK); i++) @(sampled);
    hold("after return", 200, 1'b1);
  endtask

  // Forced late slip
  task automatic case_slip();
    preset_lock("preset", 12, 0, 300.0e3);
    hold("before slip", 100, 1'b0);
    force_slip(1);
    expect_relock("late slip", 20, 400);
  endtask

  // RATIO change while locked
  task automatic case_ratio_change();
    int took;
    preset_lock("preset", 12, 0, 300.0e3);
    hold("before the change", 100, 1'b0);
    write_register(REG_RATIO, 8'd10);
    ratio = 10;
    target = 500.0e6;
    wait_state(S_BAND, 10, took);
    check("restart from BAND", took > 0 && nsel == 2'd1,
          $sformatf("fsm %0d, nsel %0d after the write", fsm, nsel));
    wait_lock(5000, took);
    check("lock at N = 10 within 100 us", took > 0,
          pick(took > 0, $sformatf("%.1f us", took * 0.02), $sformatf("no lock in 5000 periods")));
    if (took <= 0) return;
    check("band nearest the new target", band == nearest_band(target),
          $sformatf("band %0d, nearest %0d", band, nearest_band(target)));
    hold("settled at N = 10", 200, 1'b0);
  endtask

  // Refused RATIO values
  task automatic case_ratio_bad();
    logic [7:0] status, value, unused;
    bit refused;
    int state_before;
    preset_lock("preset", 12, 0, 300.0e3);
    hold("before the write", 100, 1'b0);
    state_before = fsm;
    apb(1'b1, REG_RATIO, 8'd9, unused, refused);
    check("RATIO 9 refused with pslverr", refused, $sformatf("pslverr %b", refused));
    read_register(REG_STATUS, status);
    check("STATUS.regerr set", status[3] == 1'b1, $sformatf("STATUS 0x%02h", status));
    read_register(REG_STATUS, status);
    check("STATUS.regerr cleared by the read", status[3] == 1'b0, $sformatf("STATUS 0x%02h", status));
    apb(1'b1, REG_RATIO, 8'd16, unused, refused);
    check("RATIO 16 refused with pslverr", refused, $sformatf("pslverr %b", refused));
    read_register(REG_RATIO, value);
    check("RATIO unchanged", value == 8'd12 && nsel == 2'd2, $sformatf("RATIO %0d, nsel %0d", value, nsel));
    hold("after the refused writes", 200, 1'b0);
    check("sequencer not restarted", fsm == state_before && fsm_seen[S_BAND] == 0,
          $sformatf("fsm %0d, BAND entered %0d times", fsm, fsm_seen[S_BAND]));
  endtask

  // PRESET from registers
  task automatic case_preset();
    int took;
    logic [7:0] value;
    analog.divider_delay = 300.0e3;
    power_up(10, 0.0);
    preset_start(10, 1.0e-4, 1, 0.05, -1);
    wait_state(S_TRACK, 120, took);
    check("PRESET passes PHASE into TRACK with lock", took > 0 && lock === 1'b1 && fsm_seen[S_PHASE] > 0,
          $sformatf("TRACK after %0d periods, lock %b, PHASE entered %0d times", took, lock, fsm_seen[S_PHASE]));
    check("band from BAND", band == nearest_band(target), $sformatf("band %0d", band));
    hold("tracking", 300, 1'b0);
    check_natural("tracking");
    read_register(REG_BAND_NOW, value);
    check("BAND_NOW reads the band", value == band, $sformatf("BAND_NOW %0d, band %0d", value, band));
  endtask

  // Mean ring frequency and DAC level over a number of periods
  task automatic mean_ring(input int count, output real frequency, output real level);
    frequency = 0.0;
    level = 0.0;
    for (int i = 0; i < count; i++) begin
      @(sampled);
      frequency += analog.frequency_now();
      level += analog.dac_level();
    end
    frequency = frequency / count;
    level = level / count;
  endtask

  // CHECK step from CTRL while tracking
  // CHECK resets to 0, and before any FINE the step in use is 6/16 LSB,
  // which moves the code by less than one whole code,
  // so it is checked on the mean ring frequency through the DAC filter. A
  // written step of one LSB is then checked on CODE_NOW.
  task automatic case_code_step();
    logic [7:0] value, before_step, after_up, after_down;
    real frequency_before, frequency_up, frequency_down, level, predicted, moved;
    preset_lock("preset", 12, 0, 300.0e3);
    hold("before the step", 100, 1'b0);
    read_register(REG_CHECK, value);
    check("CHECK reads the first step of 6/16 LSB before any FINE", value == 8'd6, $sformatf("CHECK %0d", value));

    // Step up and down by the first step
    mean_ring(32, frequency_before, level);
    predicted = analog.frequency_at(band, level + 6.0 / 16.0 / 255.0) / analog.frequency_at(band, level) - 1.0;
    write_register(REG_CTRL, 8'h11);
    wait_periods(64);
    mean_ring(32, frequency_up, level);
    moved = frequency_up / frequency_before - 1.0;
    check("step_up of the first step speeds the ring by 6/16 LSB", moved > 0.7 * predicted && moved < 1.3 * predicted,
          $sformatf("%+.4f %% against %+.4f %% predicted", moved * 100.0, predicted * 100.0));
    write_register(REG_CTRL, 8'h21);
    wait_periods(64);
    mean_ring(32, frequency_down, level);
    moved = frequency_down / frequency_up - 1.0;
    check("step_down of the first step slows the ring back", moved < -0.7 * predicted && moved > -1.3 * predicted,
          $sformatf("%+.4f %% against %+.4f %% predicted", moved * 100.0, -predicted * 100.0));
    hold("after the first steps", 100, 1'b0);

    // Step up and down by one LSB
    write_register(REG_CHECK, 8'd16);
    read_register(REG_CODE_NOW, before_step);
    frequency_before = analog.frequency_at(band, analog.dac_target);
    write_register(REG_CTRL, 8'h11);
    read_register(REG_CODE_NOW, after_up);
    wait_periods(64);
    frequency_up = analog.frequency_now();
    check("step_up adds one LSB", after_up == before_step + 8'd1,
          $sformatf("CODE_NOW %0d then %0d", before_step, after_up));
    check("ring speeds up by the step", frequency_up > frequency_before * 1.001,
          $sformatf("%+.3f %%", (frequency_up / frequency_before - 1.0) * 100.0));
    hold("after step_up", 100, 1'b0);
    write_register(REG_CTRL, 8'h21);
    read_register(REG_CODE_NOW, after_down);
    check("step_down takes one LSB", after_down == after_up - 8'd1,
          $sformatf("CODE_NOW %0d then %0d", after_up, after_down));
    hold("after step_down", 100, 1'b0);
  endtask

  // FREERUN from registers
  task automatic case_freerun();
    int took, injections_before, wrong;
    power_up(12, 0.3);
    write_register(REG_BAND, 8'd5);
    write_register(REG_CODE, 8'd100);
    write_register(REG_FRAC, 8'd0);
    write_register(REG_CTRL, 8'h03);
    wait_state(S_FREERUN, 10, took);
    check("FREERUN entered", took > 0, $sformatf("fsm %0d", fsm));
    wait_periods(2);
    injections_before = analog.injections;
    wrong = 0;
    for (int i = 0; i < 200; i++) begin
      @(sampled);
      if (band != 4'd5 || code != 8'd100 || inj_en !== 1'b0 || fsm != S_FREERUN) wrong++;
    end
    check("band and code held, injection off", wrong == 0 && analog.injections == injections_before,
          $sformatf("%0d periods off, %0d injections", wrong, analog.injections - injections_before));
  endtask

  // Slip until the injection leaves window A
  // A slip that keeps the injection inside window A leaves a healthy lock,
  // which must hold. The slip that takes it out must clear lock, and PHASE
  // must find the window again.
  task automatic slip_out(input string name, input int direction);
    for (int count = 1; count <= 2; count++) begin
      force_slip(direction);
      wait_periods(3);
      if (analog.in_window) begin
        $display("  injection still in window A (state %0d)", analog.state_at_injection);
        hold($sformatf("%s %0d inside window A", name, count), 200, 1'b1);
      end else begin
        $display("  injection left window A (state %0d)", analog.state_at_injection);
        expect_relock($sformatf("%s %0d", name, count), 20, 400);
        return;
      end
    end
  endtask

  // D against T_out/4 with late and early slips
  task automatic case_delay(input int n, input int lock_state, input real share);
    real t_out;
    t_out = 20.0e6 / n;
    preset_lock("preset", n, lock_state, share * t_out);
    hold("healthy lock", 200, 1'b0);
    $display("  injection in state %0d of ring time, D %.0f ps", analog.state_at_injection, share * t_out / 1.0e3);
    slip_out("late slip", 1);
    slip_out("early slip", -1);
  endtask

  // Cold PHASE whose first injection falls in state 1
  // The hit flop still holds its reset value when PHASE begins, so this
  // tests a search that must not trust a hit sampled before the injection.
  task automatic case_phase_first_state(input int n, input int first_state);
    int enable_period, took;
    cold_start(n, enable_period);
    wait_state(S_PHASE, 5000, took);
    if (took < 0) begin
      check("PHASE reached", 1'b0, $sformatf("fsm %0d", fsm));
      return;
    end
    analog.align_ring(0.75);
    analog.place_divider(first_state);
    $display("  period %0d: ring in lock state 1 and divider set so that the first injection falls in state %0d",
             period, first_state);
    wait_lock(5000 - (period - enable_period), took);
    check("lock within 100 us", took > 0,
          pick(took > 0, $sformatf("%.1f us", (period - enable_period) * 0.02), $sformatf("no lock in 5000 periods")));
    check("CHECK passed at its first run", fsm_seen[S_CHECK] == 1 && check_to_acquire == 1,
          $sformatf("CHECK entered %0d times", fsm_seen[S_CHECK]));
  endtask

  // Cold start on a ring with another tuning gain
  // fine_ratio sets the gain at mid-code, 0.19 % per LSB at 1.446 (as at
  // ss_hot) and 0.70 % per LSB at 3.89 (as at ff_cold at N = 12). The
  // derived step must keep each CHECK level within a third of the lock
  // range, and CHECK must pass at its first run.
  task automatic case_gain(input int n, input real ratio_of_fine);
    int enable_period, took;
    real per_lsb, count_step;
    analog.fine_ratio = ratio_of_fine;
    cold_start(n, enable_period);
    wait_lock(5000, took);
    check("lock within 100 us", took > 0,
          pick(took > 0, $sformatf("%.1f us", took * 0.02), $sformatf("no lock in 5000 periods")));
    if (took <= 0) return;
    per_lsb = analog.frequency_at(fine_band, (code_sum / code_count + 0.5) / 255.0)
              / analog.frequency_at(fine_band, (code_sum / code_count - 0.5) / 255.0) - 1.0;
    count_step = 128.0 * n * per_lsb;
    check("count difference within two of 128 N times the gain",
          dut.gain_count <= ((count_step < 3.0) ? 3.0 : count_step) + 2.0 &&
          dut.gain_count >= ((count_step < 3.0) ? 3.0 : count_step) - 2.0,
          $sformatf("%0d read, %.2f from %.3f %% per LSB", dut.gain_count, count_step, per_lsb * 100.0));
    check("each CHECK level within a third of the lock range", check_level_worst < lock_range(n) / 3.0,
          $sformatf("+-%.4f %% at %0d/16 LSB against %.4f %%", check_level_worst * 100.0, dut.step_used,
                    lock_range(n) / 3.0 * 100.0));
    check("CHECK passed at its first run", fsm_seen[S_CHECK] == 1 && check_to_acquire == 1,
          $sformatf("CHECK entered %0d times", fsm_seen[S_CHECK]));
    hold("settled", 300, 1'b0);
    check_natural("settled");
  endtask

  // CHECK with a window that misses the injection
  task automatic case_check_missed(input int n, input real ratio_of_fine);
    int enable_period, locked;
    analog.window_missed = 1'b1;
    analog.fine_ratio = ratio_of_fine;
    cold_start(n, enable_period);

    // Run until calibration restarts after CHECK has refused
    locked = 0;
    for (int i = 0; i < 5000; i++) begin
      @(sampled);
      if (lock === 1'b1) locked++;
      if (fsm_seen[S_CHECK] > 0 && (fsm == S_BAND || fsm == S_ERROR)) break;
    end
    check("no lock", locked == 0, $sformatf("lock held in %0d periods", locked));
    check("CHECK ran and never passed into ACQUIRE", fsm_seen[S_CHECK] > 0 && check_to_acquire == 0
          && fsm_seen[S_TRACK] == 0,
          $sformatf("CHECK entered %0d times, %0d passes, TRACK entered %0d times, fsm %0d at period %0d",
                    fsm_seen[S_CHECK], check_to_acquire, fsm_seen[S_TRACK], fsm, period));
  endtask

  // div_out edge near the reference edge while tracking
  task automatic case_wrap(input int n, input real offset);
    real t_out, delay, nearest, gap;
    int took;
    t_out = 20.0e6 / n;
    delay = t_out / 4.0 - 35.0e3 + offset;
    preset_lock("preset", n, 0, delay);
    nearest = 1.0e9;
    fork
      begin
        for (int i = 0; i < 100; i++) begin
          @(posedge div_out);
          gap = $realtime - (10.0e6 + T_REF * $floor(($realtime - 10.0e6) / T_REF + 0.5) + 200.0e3);
          if ((gap < 0 ? -gap : gap) < (nearest < 0 ? -nearest : nearest)) nearest = gap;
        end
      end
      hold("tracking", 1500, 1'b0);
    join
    check("div_out edge within 0.5 ns of the clk edge", nearest < 500.0e3 && nearest > -500.0e3,
          $sformatf("%.0f ps", nearest / 1.0e3));
  endtask

  // T_g sweep point with the scramble
  task automatic case_tg(input int n, input real tg);
    logic [7:0] gear;
    real first, low, high, t_out, error_value, delta_sum, mean_error, wander;
    real edge_sum [0:11];
    real edge_square [0:11];
    int took, whole;
    t_out = 20.0e6 / n;
    analog.gro_period = tg;
    power_up(n, 0.0);
    read_register(REG_GEAR, gear);
    $display("  GEAR reads 0x%02h", gear);
    write_register(REG_GEAR, {4'd3, gear[3:0]});
    preset_start(n, 5.0e-4, 0, 0.1, -1);
    wait_state(S_TRACK, 120, took);
    check("preset reaches TRACK", took > 0, $sformatf("after %0d periods", took));
    wait_periods(100);
    write_register(REG_GEAR, {4'd6, gear[3:0]});
    wait_periods(400);
    write_register(REG_GEAR, gear);
    wait_periods(settle_periods);
    // Split each edge's error into the part that repeats every period and the rest
    // The repeating part is the deterministic jitter that makes the spur.
    // What is left wanders from period to period and is printed as its rms.
    for (int k = 0; k < 12; k++) begin
      edge_sum[k] = 0.0;
      edge_square[k] = 0.0;
    end
    delta_sum = 0.0;
    fork
      begin
        @(posedge analog.clk_out);
        first = $realtime;
        repeat (400 * n) begin
          @(posedge analog.clk_out);
          whole = $rtoi($floor(($realtime - first) / t_out + 0.5));
          error_value = $realtime - first - t_out * whole;
          edge_sum[whole % n] += error_value;
          edge_square[whole % n] += error_value * error_value;
        end
      end
      begin
        for (int i = 0; i < 400; i++) begin
          @(sampled);
          delta_sum += $signed(delta);
        end
      end
      hold("settled", 400, 1'b0);
    join
    low = 1.0e9;
    high = -1.0e9;
    wander = 0.0;
    for (int k = 0; k < n; k++) begin
      mean_error = edge_sum[k] / 400.0;
      if (mean_error < low) low = mean_error;
      if (mean_error > high) high = mean_error;
      wander += edge_square[k] / 400.0 - mean_error * mean_error;
    end
    wander = $sqrt(wander / n);
    $display("tg N %0d T_g %.4f ns T_out/T_g %.4f DJpp %.2f ps wander %.2f ps rms mean delta %+.3f natural error %+.4f %%",
             n, tg / 1.0e6, t_out / tg, (high - low) / 1.0e3, wander / 1.0e3, delta_sum / 400.0, natural_error * 100.0);
    check("settled DJpp at most 4 ps", high - low <= 4.0e3, $sformatf("%.2f ps", (high - low) / 1.0e3));
  endtask

  // Run one case and the period bound
  int period_limit = 12000;

  initial begin
    real value;
    int n, lock_state;
    if (!$value$plusargs("case=%s", case_name)) case_name = "cold_n12";
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("limit=%d", period_limit));
    void'($value$plusargs("settle=%d", settle_periods));
    if ($test$plusargs("no_scramble")) analog.scramble_on = 1'b0;
    n = 12;
    lock_state = 0;
    value = 0.0;
    void'($value$plusargs("n=%d", n));
    void'($value$plusargs("lock_state=%d", lock_state));
    void'($value$plusargs("value=%f", value));
    for (int i = 0; i < 16; i++) fsm_seen[i] = 0;
    $display("case %s: start", case_name);

    fork
      begin
        if (case_name == "cold_n8") case_cold(8);
        else if (case_name == "cold_n10") case_cold(10);
        else if (case_name == "cold_n12") case_cold(12);
        else if (case_name == "band_055") case_band_position(0.55);
        else if (case_name == "band_070") case_band_position(0.70);
        else if (case_name == "beyond_fast_ring") case_beyond(8, 3.2);
        else if (case_name == "beyond_slow_ring") case_beyond(12, 0.6);
        else if (case_name == "fine_rail") case_fine_rail();
        else if (case_name == "dropout") case_dropout();
        else if (case_name == "slip") case_slip();
        else if (case_name == "ratio_change") case_ratio_change();
        else if (case_name == "ratio_bad") case_ratio_bad();
        else if (case_name == "preset") case_preset();
        else if (case_name == "freerun") case_freerun();
        else if (case_name == "code_step") case_code_step();
        else if (case_name == "phase_first") case_phase_first_state(n, lock_state);
        else if (case_name == "check_missed_n8") case_check_missed(8, 1.8);
        else if (case_name == "check_missed_n12") case_check_missed(12, 1.8);
        else if (case_name == "check_missed_fast_n8") case_check_missed(8, 3.89);
        else if (case_name == "check_missed_slow_n12") case_check_missed(12, 1.446);
        else if (case_name == "gain_slow_n12") case_gain(12, 1.446);
        else if (case_name == "gain_fast_n12") case_gain(12, 3.89);
        else if (case_name == "gain_slow_n8") case_gain(8, 1.446);
        else if (case_name == "gain_fast_n8") case_gain(8, 3.89);
        else if (case_name == "delay") case_delay(n, lock_state, value);
        else if (case_name == "wrap") case_wrap(n, value * NS);
        else if (case_name == "tg") case_tg(n, value * NS);
        else begin
          $display("case %s: unknown case", case_name);
          $finish;
        end
      end
      begin
        while (period < period_limit) @(sampled);
        $display("case %s: time-out after %0d periods", case_name, period);
        $finish;
      end
    join_any

    $display("  PHASE exits checked: %0d", phase_exits);
    if (phase_misses > 5) begin
      failures++;
      $display("FAIL %s: %0d further PHASE exits left the injection outside window A", case_name, phase_misses - 5);
    end
    check("lock never held on a wrong window for more than 16 periods", false_lock_worst <= 16,
          $sformatf("longest run %0d periods", false_lock_worst));
    $display("case %s: checks = %0d failures = %0d error_case = %0d periods = %0d",
             case_name, checks, failures, error_case, period);
    $finish;
  end

endmodule
