// Gabilo control logic for d_cosim
`timescale 1ns/1ps

module ctrl_cosim (
  input  wire [28:0] din_0,
  input  wire [14:0] din_1,
  output wire [26:0] dout_0,
  output wire [20:0] dout_1
);

  localparam int NI = 44;
  localparam int NO = 48;

  // Join the ports into one vector each
  // No port is wider than 32 bits, because the Icarus shim of d_cosim keeps
  // each port in one 32-bit word. Its bits run across the ports in order,
  // so the XSPICE lists still read as din[43] down to din[0] and dout[47]
  // down to dout[0].
  logic [NI-1:0] din;
  logic [NO-1:0] dout;

  assign din = {din_0, din_1};
  assign {dout_0, dout_1} = dout;

  logic       clk;
  logic       rst_n;
  logic [3:0] cnt_a;
  logic [4:0] ph_a;
  logic [3:0] cnt_b;
  logic [4:0] ph_b;
  logic       hit;
  logic       miss;
  logic       div_out;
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

  // Unpack in port order, first port at the top bit
  // The XSPICE port list then reads in the same order as ctrl's ports.
  assign {clk, rst_n, cnt_a, ph_a, cnt_b, ph_b, hit, miss, div_out, div_state,
          psel, penable, pwrite, paddr, pwdata} = din;

  assign dout = {band, code, pw, inj_en, nsel, step, div_rst, scramble, lock, lol, err,
                 fsm, delta, prdata, pslverr};

  ctrl u_ctrl (.*);

endmodule
