// Gabilo control logic for d_cosim
`timescale 1ns/1ps

module ctrl_cosim (
  input  wire [27:0] din_0,
  input  wire [17:0] din_1,
  input  wire [18:0] din_2,
  output wire [22:0] dout_0,
  output wire [11:0] dout_1
);

  localparam int NI = 65;
  localparam int NO = 35;

  // Join the ports into one vector each
  // No port is wider than 32 bits, because the Icarus shim of d_cosim keeps
  // each port in one 32-bit word. Its bits run across the ports in order,
  // so the XSPICE lists still read as din[64] down to din[0] and dout[34]
  // down to dout[0].
  logic [NI-1:0] din;
  logic [NO-1:0] dout;

  assign din = {din_0, din_1, din_2};
  assign {dout_0, dout_1} = dout;

  logic       clk;
  logic       rst_n;
  logic [3:0] cnt_a;
  logic [4:0] ph_a;
  logic [3:0] cnt_b;
  logic [4:0] ph_b;
  logic       hit;
  logic       div_out;
  logic [5:0] div_state;
  logic [1:0] cfg_nsel;
  logic [2:0] cfg_pw;
  logic       cfg_preset;
  logic [3:0] cfg_band;
  logic [7:0] cfg_code;
  logic [9:0] cfg_frac;
  logic [3:0] cfg_acq_shift;
  logic [3:0] cfg_trk_shift;
  logic       kick;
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

  // Unpack in port order, first port at the top bit
  // The XSPICE port list then reads in the same order as ctrl's ports.
  assign {clk, rst_n, cnt_a, ph_a, cnt_b, ph_b, hit, div_out, div_state,
          cfg_nsel, cfg_pw, cfg_preset, cfg_band, cfg_code, cfg_frac,
          cfg_acq_shift, cfg_trk_shift, kick} = din;

  assign dout = {band, code, pw, inj_en, nsel, step, div_rst, lock, lol, err,
                 fsm, delta};

  ctrl u_ctrl (.*);

endmodule
