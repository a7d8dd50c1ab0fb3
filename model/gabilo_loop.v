// Gabilo logic and digital blocks in one co-simulation
`timescale 1fs/1fs

module gabilo_loop(din, dout);
    // din  = {ref, clk_out, rst_n, rst_ext}
    // dout = {inj, done, band[3:0], code[7:0]}
    input  [3:0] din;
    output [13:0] dout;

    parameter real TG = 1.0e6;
    parameter real TG_STEP = 0.0;
    parameter integer D = 300000;
    parameter integer MISS_DELAY = 300000;
    parameter integer PG_DELAY = 100000;
    parameter integer PULSE = 270000;
    parameter integer CLK_DELAY = 200000;
    parameter integer STEP_AFTER_TRACK = -1;
    parameter integer STUCK_PERIODS = 2000;
    parameter integer DONE_AFTER_TRACK = -1;
    parameter integer DONE_AFTER_LOCK = 10;

    wire refclk = din[3], clk_out = din[2], rst_n = din[1], rst_ext = din[0];

    wire inj, clk, en, sel, hit, miss, div_out;
    wire [5:0] state;
    wire [3:0] ca, cb, band, fsm, scramble, level;
    wire [4:0] pa, pb;
    wire [7:0] code, delta, prdata;
    wire [2:0] pw;
    wire [1:0] nsel;
    wire inj_en, step, div_rst, lock, lol, err, pslverr;

    gabilo_blocks #(.TG(TG), .TG_STEP(TG_STEP), .D(D), .MISS_DELAY(MISS_DELAY), .PG_DELAY(PG_DELAY),
                    .PULSE(PULSE), .CLK_DELAY(CLK_DELAY), .STEP_AFTER_TRACK(STEP_AFTER_TRACK)) blocks (
        .refclk(refclk), .clk_out(clk_out), .inj_en(inj_en), .rst(div_rst | rst_ext), .step(step), .pw(pw),
        .nsel(nsel), .scramble(scramble), .lock(lock), .lol(lol), .err(err), .fsm(fsm), .code(code),
        .delta(delta), .inj(inj), .clk(clk), .hit(hit), .miss(miss), .en(en), .sel(sel), .div_out(div_out),
        .q(state), .ca(ca), .cb(cb), .pa(pa), .pb(pb), .level(level));

    // register writes, one {track, period[14:0], addr[3:0], data[7:0]} a line of writes.hex
    // A write with track set counts its period from the first period in TRACK.
    reg [27:0] writes [0:255];
    reg psel = 0, penable = 0, pwrite = 0;
    reg [3:0] paddr = 0;
    reg [7:0] pwdata = 0;
    integer next = 0, period = 0, tracked = -1, stuck = 0, locked = 0, i;
    reg [3:0] last_fsm = 0;
    reg done = 0;

    initial begin
        for (i = 0; i < 256; i = i + 1) writes[i] = 28'hfffffff;
        $readmemh("writes.hex", writes);
    end

    // drive the bus on the falling clk edge, a setup cycle then an access cycle
    always @(negedge clk) begin
        period = period + 1;
        if (tracked < 0 && fsm == 4'd7) tracked = 0;
        else if (tracked >= 0) tracked = tracked + 1;
        if (psel && !penable) penable <= 1;
        else begin
            psel <= 0;
            penable <= 0;
            if (writes[next] != 28'hfffffff && rst_n
                && (writes[next][27] ? tracked >= 0 && tracked >= writes[next][26:12]
                                     : period >= writes[next][26:12])) begin
                psel <= 1;
                pwrite <= 1;
                paddr <= writes[next][11:8];
                pwdata <= writes[next][7:0];
                next = next + 1;
            end
        end

        // end the run some periods after lock or into TRACK, or when the sequencer holds one state too long
        stuck = fsm == last_fsm ? stuck + 1 : 0;
        last_fsm = fsm;
        locked = lock ? locked + 1 : 0;
        if (DONE_AFTER_TRACK < 0 ? locked > DONE_AFTER_LOCK : tracked >= DONE_AFTER_TRACK) done <= 1;
        if (fsm != 4'd7 && stuck > STUCK_PERIODS) done <= 1;
    end

    ctrl logic_block (
        .clk(clk), .rst_n(rst_n), .cnt_a(ca), .ph_a(pa), .cnt_b(cb), .ph_b(pb), .hit(hit), .miss(miss),
        .div_out(div_out), .div_state(state), .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
        .pwdata(pwdata), .band(band), .code(code), .pw(pw), .inj_en(inj_en), .nsel(nsel), .step(step),
        .div_rst(div_rst), .scramble(scramble), .lock(lock), .lol(lol), .err(err), .fsm(fsm), .delta(delta),
        .prdata(prdata), .pslverr(pslverr));

    assign dout = {inj, done, band, code};
endmodule
