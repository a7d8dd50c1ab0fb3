// Gabilo analog blocks for the logic bench
`timescale 1fs/1fs

module gabilo_analog (
  input  logic [3:0] band,
  input  logic [7:0] code,
  input  logic [2:0] pw,
  input  logic       inj_en,
  input  logic [1:0] nsel,
  input  logic       step,
  input  logic       div_rst,
  input  logic [3:0] scramble,
  output logic       clk,
  output logic [3:0] cnt_a,
  output logic [4:0] ph_a,
  output logic [3:0] cnt_b,
  output logic [4:0] ph_b,
  output logic       hit,
  output logic       miss,
  output logic       div_out,
  output logic [5:0] div_state
);

  // Reference and pulse generator, times in fs
  localparam real T_REF       = 20.0e6;
  localparam real FIRST_EDGE  = 10.0e6;
  localparam real PULSE_DELAY = 100.0e3;
  localparam real CLOCK_DELAY = 200.0e3;
  localparam real HIT_DELAY   = 150.0e3;
  localparam real LATCH_DELAY = 200.0e3;

  // Ring tuning
  // Band 0 at code 0 runs at 476 MHz, each band is 1.08 slower, and the fine
  // range of every band is 1.8 from code 0 to 255 along a tanh curve that is
  // steepest at mid-code, so the log-frequency middle lies at code 127.5.
  localparam real F_BAND0     = 476.0e6;
  localparam real BAND_STEP   = 1.08;
  localparam real FINE_WIDTH  = 0.5;
  localparam real DAC_TAU     = 318.3e6;

  // Bench settings
  real ring_scale     = 1.0;
  real top_gain       = 1.0;
  real fine_ratio     = 1.8;
  real beta           = 0.95;
  real retard_ratio   = 1.6;
  real divider_delay  = 300.0e3;
  real replica_error  = 0.0;
  real gro_period     = 1.0e6;
  real gro_step       = 0.003;
  bit  scramble_on    = 1'b1;
  bit  window_missed  = 1'b0;
  bit  ref_on         = 1'b1;

  // Observed by the bench
  logic ref_clock = 1'b0;
  logic inj = 1'b0;
  logic clk_out = 1'b0;
  logic clk_d = 1'b0;
  event period_tick;
  int   ref_edges = 0;
  int   injections = 0;
  int   edges_in_period = 0;
  int   cycles_last = 0;
  bit   in_window = 1'b0;
  int   state_at_injection = 0;
  real  last_correction = 0.0;
  real  level = 0.0;

  initial clk = 1'b0;

  // Generate the reference
  always begin
    #(FIRST_EDGE);
    forever begin
      ref_clock = ref_on;
      ref_edges++;
      -> period_tick;
      #(T_REF / 2.0);
      ref_clock = 1'b0;
      #(T_REF / 2.0);
    end
  end

  // Buffer the logic clock
  always @(ref_clock) clk <= #(CLOCK_DELAY) ref_clock;

  // Form the injection pulse
  real pulse_width;
  always @(posedge ref_clock) if (inj_en) begin
    pulse_width = 60.0e3 + 30.0e3 * pw;
    inj <= #(PULSE_DELAY) 1'b1;
    inj <= #(PULSE_DELAY + pulse_width) 1'b0;
  end

  // DAC and its RC, in code units of 0 to 1
  real dac_start = 128.0 / 255.0;
  real dac_target = 128.0 / 255.0;
  real dac_time = 0.0;

  function automatic real dac_level();
    dac_level = dac_target + (dac_start - dac_target) * $exp(-($realtime - dac_time) / DAC_TAU);
  endfunction

  always @(code) begin
    dac_start  = dac_level();
    dac_time   = $realtime;
    dac_target = code / 255.0;
  end

  // Settle the filter at once, for preset starts
  task automatic settle_dac();
    dac_start  = code / 255.0;
    dac_target = dac_start;
    dac_time   = $realtime;
  endtask

  // Fine curve from code level to share of the log range
  function automatic real fine_shape(input real u);
    real edge_value, s;
    edge_value = $tanh(0.5 / FINE_WIDTH);
    s = ($tanh((u - 0.5) / FINE_WIDTH) + edge_value) / (2.0 * edge_value);
    if (s > 0.5) s = 0.5 + (s - 0.5) * top_gain;
    fine_shape = s;
  endfunction

  function automatic real fine_inverse(input real s);
    real edge_value;
    edge_value = $tanh(0.5 / FINE_WIDTH);
    if (s > 0.5) s = 0.5 + (s - 0.5) / top_gain;
    fine_inverse = 0.5 + FINE_WIDTH * $atanh(s * 2.0 * edge_value - edge_value);
  endfunction

  function automatic real frequency_at(input int band_value, input real u);
    frequency_at = ring_scale * F_BAND0 * $pow(BAND_STEP, -1.0 * band_value)
                   * $pow(fine_ratio, fine_shape(u));
  endfunction

  function automatic real band_middle(input int band_value);
    band_middle = frequency_at(band_value, 0.5);
  endfunction

  // Code level in 0 to 1 that puts a band on a frequency
  function automatic real level_for(input int band_value, input real target);
    real s;
    s = $ln(target / (ring_scale * F_BAND0 * $pow(BAND_STEP, -1.0 * band_value))) / $ln(fine_ratio);
    level_for = fine_inverse(s);
  endfunction

  function automatic real frequency_now();
    frequency_now = frequency_at(band, dac_level());
  endfunction

  // Ring phase in cycles
  // clk_out rises where the phase is whole and falls at the half. Pair 0
  // crosses zero a quarter cycle after each clk_out edge, so lock state 0
  // puts the rising edge a quarter period before the injection and lock
  // state 1 three quarters before it.
  real theta = 0.0;
  real theta_time = 0.0;
  real ring_frequency = 600.0e6;
  real next_half = 0.5;
  int  token = 0;
  int  fired = 0;
  int  skipped_edges = 0;

  function automatic real phase_now();
    phase_now = theta + ($realtime - theta_time) * 1.0e-15 * ring_frequency;
  endfunction

  task automatic plan_edge();
    real wait_time;
    next_half = $floor(theta * 2.0) / 2.0 + 0.5;
    wait_time = (next_half - theta) / ring_frequency * 1.0e15;
    token++;
    fired <= #(wait_time) token;
  endtask

  task automatic move_phase(input real value);
    theta = value;
    theta_time = $realtime;
    if (skipped_edges == 0) clk_out = ($rtoi($floor(theta * 2.0)) % 2) == 0;
    ring_frequency = frequency_now();
    plan_edge();
  endtask

  always @(fired) if (fired == token) begin
    theta = next_half;
    theta_time = $realtime;
    if (skipped_edges > 0) skipped_edges--;
    else clk_out = ($rtoi($floor(theta * 2.0)) % 2) == 0;
    ring_frequency = frequency_now();
    plan_edge();
  end

  // Start the ring at a phase
  task automatic start_ring(input real phase);
    move_phase(phase);
  endtask

  initial begin
    #1;
    if (token == 0) move_phase(0.1);
  end

  // Put the next injection centre at a phase past the clk_out edge
  task automatic align_ring(input real phase_at_injection);
    real next_ref, centre;
    next_ref = FIRST_EDGE + T_REF * $ceil(($realtime - FIRST_EDGE) / T_REF + 1.0e-9);
    centre = next_ref + PULSE_DELAY + (60.0e3 + 30.0e3 * 7) / 2.0;
    ring_frequency = frequency_now();
    move_phase(phase_at_injection - (centre - $realtime) * 1.0e-15 * ring_frequency);
  endtask

  // Slip whole output cycles against the injection
  // The ring phase seen by the injection stays put. A positive count drops
  // that many clk_out cycles (a late slip of the divider), and a negative
  // count adds short extra cycles of T_out/8 (an early slip).
  task automatic slip(input int cycles);
    real width;
    if (cycles > 0) begin
      skipped_edges = 2 * cycles;
    end else begin
      width = 1.0e15 / ring_frequency / 8.0;
      repeat (-cycles) begin
        @(clk_out);
        #(width / 2.0);
        clk_out = ~clk_out;
        #(width);
        clk_out = ~clk_out;
        #(width);
      end
    end
  endtask

  // Lock range in cycles of correction per pulse
  function automatic real advance_limit();
    case (nsel)
      2'd0:    advance_limit = 0.0129 * 8;
      2'd1:    advance_limit = 0.0097 * 10;
      default: advance_limit = 0.0086 * 12;
    endcase
  endfunction

  // Pull the ring at the pulse centre
  // The correction is beta times the distance to the nearer zero crossing
  // of pair 0, limited to the lock range, so a ring outside it slips. An
  // edge that already happened is never taken back.
  always @(posedge inj) begin : injection
    real width, now_phase, error, correction, last_edge;
    width = 60.0e3 + 30.0e3 * pw;
    #(width / 2.0);
    injections++;
    now_phase = phase_now();
    error = now_phase - 0.25;
    error = error - 0.5 * $floor(error / 0.5 + 0.5);
    correction = -beta * error;
    if (correction > advance_limit()) correction = advance_limit();
    if (correction < -retard_ratio * advance_limit()) correction = -retard_ratio * advance_limit();
    last_edge = $floor(now_phase * 2.0) / 2.0;
    if (now_phase + correction < last_edge) correction = last_edge - now_phase;
    last_correction = correction;
    move_phase(now_phase + correction);
  end

  // Count output cycles per reference period
  always @(posedge clk_out) edges_in_period++;
  always @(period_tick) begin
    cycles_last = edges_in_period;
    edges_in_period = 0;
  end

  // Divider clock, output edge plus buffer and divider delay
  always @(clk_out) clk_d <= #(divider_delay) clk_out;

  // Hold the counter two edges after reset
  logic [1:0] sync = 2'b00;
  logic [2:0] step_sync = 3'b000;
  logic [5:0] q = 6'd0;
  wire        clear = ~sync[1];

  always @(posedge clk_d or posedge div_rst)
    if (div_rst) sync <= 2'b00;
    else         sync <= {sync[0], 1'b1};

  // Swallow one cycle per rising step
  always @(posedge clk_d or posedge clear)
    if (clear) step_sync <= 3'b000;
    else       step_sync <= {step_sync[1:0], step};

  wire hold = step_sync[1] & ~step_sync[2];

  // Count in Johnson code
  wire [2:0] half = (nsel == 2'd0) ? 3'd4 : ((nsel == 2'd1) ? 3'd5 : 3'd6);
  wire feedback = q[half - 1];

  always @(posedge clk_d or posedge clear)
    if (clear)      q <= 6'd0;
    else if (!hold) q <= {q[4:0], ~feedback};

  // Decode the windows
  // window_missed makes hit and miss read states 3 and 4 instead of window
  // A, so a phase search puts the injection outside both TDC windows.
  wire window_a = q[0] & ~q[2];
  wire window_late = q[2] & ~q[4];
  wire hit_window = window_missed ? window_late : window_a;
  wire en = q[0] ^ q[2];
  wire sel = ~feedback;

  assign div_out = q[0];
  assign div_state = q;

  // Sample hit like the transistor latch
  logic inj_late = 1'b0;
  always @(inj) inj_late <= #(HIT_DELAY) inj;
  always @(posedge inj_late) hit <= hit_window;
  initial hit = 1'b0;

  // Sample miss through the replica of D
  logic inj_replica = 1'b0;
  always @(inj) inj_replica <= #(divider_delay * (1.0 + replica_error)) inj;
  always @(posedge inj_replica) miss <= ~hit_window;
  initial miss = 1'b0;

  // Record where the injection fell in ring time
  always @(posedge inj) begin : truth
    real width;
    width = 60.0e3 + 30.0e3 * pw;
    #(width / 2.0 + divider_delay);
    in_window = window_a;
    state_at_injection = johnson_state(q);
  end

  function automatic int johnson_state(input logic [5:0] value);
    int ones;
    ones = 0;
    for (int i = 0; i < half; i++) ones += value[i];
    johnson_state = value[0] ? ones : (ones == 0 ? 0 : 2 * half - ones);
  endfunction

  // Set the divider so that the next injection falls in a state
  // The count of clk_d edges still to come before the injection centre is
  // taken from the free-running phase, so call it with injection off.
  task automatic place_divider(input int state_at_injection);
    real now_phase, centre, next_ref;
    int  edges, start, m;
    m = half;
    next_ref = FIRST_EDGE + T_REF * $ceil(($realtime - FIRST_EDGE) / T_REF + 1.0e-9);
    centre = next_ref + PULSE_DELAY + (60.0e3 + 30.0e3 * 7) / 2.0;
    now_phase = phase_now();
    edges = $rtoi($floor(now_phase + (centre - $realtime) * 1.0e-15 * ring_frequency))
          - $rtoi($floor(now_phase - divider_delay * 1.0e-15 * ring_frequency));
    start = ((state_at_injection - edges) % (2 * m) + 2 * m) % (2 * m);
    for (int i = 0; i < 6; i++)
      q[i] = ((start - i - 1 + 2 * m) % (2 * m)) < m;
  endtask

  // GRO phase in stage quanta, advanced exactly while en is high
  // The speed level from scramble is taken with the B registers and holds
  // through windows A and B of the next period, so it cancels in A - B.
  real gro_phase = 0.37;
  real window_open = 0.0;

  initial begin
    cnt_a = 4'd0;
    ph_a = 5'b01010;
    cnt_b = 4'd0;
    ph_b = 5'b01010;
  end

  always @(posedge en) window_open = $realtime;

  always @(negedge en) begin : latch
    bit a_side;
    int whole;
    gro_phase = gro_phase + ($realtime - window_open) * 10.0 * (1.0 + gro_step * level) / gro_period;
    gro_phase = gro_phase - 160.0 * $floor(gro_phase / 160.0);
    whole = $rtoi($floor(gro_phase));
    a_side = sel;
    #(LATCH_DELAY);
    if (a_side) begin
      cnt_a = (whole / 10) % 16;
      ph_a  = stages(whole % 10);
    end else begin
      cnt_b = (whole / 10) % 16;
      ph_b  = stages(whole % 10);
      level = scramble_on ? scramble : 0;
    end
  end

  // Stage outputs, ph[i] holds g(i)
  function automatic logic [4:0] stages(input int state);
    case (state)
      0:       stages = 5'b01010;
      1:       stages = 5'b01011;
      2:       stages = 5'b01001;
      3:       stages = 5'b01101;
      4:       stages = 5'b00101;
      5:       stages = 5'b10101;
      6:       stages = 5'b10100;
      7:       stages = 5'b10110;
      8:       stages = 5'b10010;
      default: stages = 5'b11010;
    endcase
  endfunction

endmodule
