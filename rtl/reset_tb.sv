// ctrl reset test
`timescale 1ns/1ps

module reset_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [3:0] cnt_a;
  logic [4:0] ph_a;
  logic [3:0] cnt_b;
  logic [4:0] ph_b;
  logic       hit;
  logic       miss;
  logic       div_out = 1'b0;
  logic [5:0] div_state;
  logic       psel;
  logic       penable;
  logic       pwrite;
  logic [3:0] paddr;
  logic [7:0] pwdata;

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

  localparam int NO = 48;

  logic [NO-1:0] outputs;
  logic [NO-1:0] unknown = '0;
  bit            watching = 1'b0;
  int            count;

  assign outputs = {band, code, pw, inj_en, nsel, step, div_rst, scramble, lock, lol, err,
                    fsm, delta, prdata, pslverr};

  // Clocks
  // div_out runs at 50 MHz plus 2 %, so its edges sweep across clk.
  always #10 clk = ~clk;
  always #9.8 div_out = ~div_out;

  // Mark output bits that are ever unknown
  always @(clk or div_out or outputs) if (watching)
    for (int i = 0; i < NO; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;

  initial begin
    $display("reset_tb: registers start unknown, inputs unknown");
    repeat (3) @(posedge clk);

    // Assert reset between edges and drive the inputs
    #3 rst_n = 1'b0;
    cnt_a = 4'd0;
    ph_a = 5'b01010;
    cnt_b = 4'd0;
    ph_b = 5'b01010;
    hit = 1'b0;
    miss = 1'b0;
    div_state = 6'd0;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
    paddr = 4'd0;
    pwdata = 8'd0;
    #1 watching = 1'b1;
    $display("reset_tb: reset asserted at %0t ps", $time);

    // Release reset between edges and run on
    repeat (4) @(posedge clk);
    #7 rst_n = 1'b1;
    $display("reset_tb: reset released at %0t ps", $time);
    repeat (300) @(posedge clk);

    count = 0;
    for (int i = 0; i < NO; i++) if (unknown[i]) count++;
    if (count != 0) $display("reset_tb: unknown output bits %b", unknown);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
