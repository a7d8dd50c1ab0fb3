// Gabilo logic and digital blocks in one co-simulation
`timescale 1fs/1fs

module gabilo_loop(din, dout);
    // din  = {ref, clk_out, rst_n, rst_ext, kick, trk_shift[3:0]}
    // dout = {inj, band[3:0], code[7:0], fsm[3:0]}
    input  [8:0] din;
    output [16:0] dout;

    parameter real TG = 1.0e6;
    parameter [1:0] NSEL = 2'b10;
    parameter [2:0] PW = 3'd7;
    parameter [3:0] BAND = 4'd1;
    parameter [7:0] CODE = 8'd37;
    parameter [9:0] FRAC = 10'd512;
    parameter [3:0] ACQ_SHIFT = 4'd4;

    wire refclk = din[8], clk_out = din[7], rst_n = din[6], rst_ext = din[5], kick = din[4];
    wire [3:0] trk_shift = din[3:0];

    wire inj, clk, en, sel, hit, div_out;
    wire [5:0] state;
    wire [3:0] ca, cb, band, fsm;
    wire [4:0] pa, pb;
    wire [7:0] code, delta;
    wire [2:0] pw;
    wire [1:0] nsel;
    wire inj_en, step, div_rst, lock, lol, err;

    gabilo_blocks #(.TG(TG)) blocks (
        .din({refclk, clk_out, inj_en, pw, div_rst, rst_ext, nsel, step, lock, fsm, code, delta}),
        .dout({inj, clk, en, sel, hit, div_out, state, ca, pa, cb, pb}));

    wire [64:0] logic_in = {clk, rst_n, ca, pa, cb, pb, hit, div_out, state, NSEL, PW, 1'b1, BAND, CODE, FRAC,
                            ACQ_SHIFT, trk_shift, kick};

    ctrl_cosim logic_block (
        .din_0(logic_in[64:37]), .din_1(logic_in[36:19]), .din_2(logic_in[18:0]),
        .dout_0({band, code, pw, inj_en, nsel, step, div_rst, lock, lol, err}),
        .dout_1({fsm, delta}));

    assign dout = {inj, band, code, fsm};
endmodule
