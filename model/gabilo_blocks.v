// Gabilo pulse generator, divider and TDC, behavioural
`timescale 1fs/1fs

module gabilo_blocks(din, dout);
    // din  = {ref, clk_out, inj_en, pw[2:0], rst, rst_ext, nsel[1:0], step, lock, fsm[3:0], code[7:0], delta[7:0]}
    // dout = {inj, clk, en, sel, hit, div_out, s[5:0], ca[3:0], pa[4:0], cb[3:0], pb[4:0]}
    // The last 21 inputs are ctrl outputs, taken in only for the event log.
    input  [31:0] din;
    output [29:0] dout;

    // times in fs
    parameter real TG = 1.0e6;
    parameter real PHI0 = 0.37;
    parameter integer D = 300000;
    parameter integer PG_DELAY = 100000;
    parameter integer CLK_DELAY = 200000;
    parameter integer LATCH_DELAY = 200000;
    parameter integer HIT_DELAY = 150000;

    wire refclk = din[31], clk_out = din[30], inj_en = din[29];
    wire [2:0] pw = din[28:26];
    wire rst = din[25] | din[24];
    wire [1:0] nsel = din[23:22];
    wire step = din[21];
    wire lock = din[20];
    wire [3:0] fsm = din[19:16];
    wire [7:0] code = din[15:8];
    wire [7:0] delta = din[7:0];

    reg inj = 0, clk = 0, hit = 0, clk_d = 0, inj_late = 0;
    reg [1:0] sync = 0;
    reg [2:0] step_sync = 0;
    reg [5:0] q = 0;
    reg [3:0] ca = 0, cb = 0;
    reg [4:0] pa = 0, pb = 0;
    real phi, t_open;

    // pulse generator, width 60 ps + 30 ps per pw step
    always @(posedge refclk) if (inj_en) begin
        inj <= #(PG_DELAY) 1'b1;
        inj <= #(PG_DELAY + 60000 + 30000*pw) 1'b0;
    end
    always @(refclk) clk <= #(CLK_DELAY) refclk;

    // divider clock, output edge plus buffer and divider delay
    always @(clk_out) clk_d <= #(D) clk_out;

    // reset synchroniser
    // The counter stays cleared until two clk_d edges after the release, as
    // in the transistor divider, so it leaves state 0 on the third edge.
    always @(posedge clk_d or posedge rst)
        if (rst) sync <= 2'b00;
        else     sync <= {sync[0], 1'b1};
    wire clear = ~sync[1];

    // step synchroniser and edge detector, one held cycle per rising step
    always @(posedge clk_d or posedge clear)
        if (clear) step_sync <= 3'b000;
        else       step_sync <= {step_sync[1:0], step};
    wire hold = step_sync[1] & ~step_sync[2];

    // Johnson counter with swallow
    wire [2:0] m = nsel == 2'b00 ? 3'd4 : (nsel == 2'b01 ? 3'd5 : 3'd6);
    wire feedback = q[m - 1];
    always @(posedge clk_d or posedge clear)
        if (clear)     q <= 6'b0;
        else if (!hold) q <= {q[4:0], ~feedback};

    // windows
    wire win_a = q[0] & ~q[2];
    wire en = q[0] ^ q[2];
    wire sel = ~feedback;

    // hit flop, clocked 150 ps after the inj edge like the transistor latch
    always @(inj) inj_late <= #(HIT_DELAY) inj;
    always @(posedge inj_late) hit <= win_a;

    // GRO phase in stage quanta, advanced exactly while en is high
    initial phi = PHI0;
    always @(posedge en) t_open = $realtime;
    always @(negedge en) begin : latch
        reg a_side;
        integer whole;
        phi = phi + ($realtime - t_open)*10.0/TG;
        phi = phi - 160.0*$floor(phi/160.0);
        whole = $rtoi($floor(phi));
        a_side = sel;
        #(LATCH_DELAY);
        if (a_side) begin
            ca = (whole/10) % 16;
            pa = stages(whole % 10);
        end else begin
            cb = (whole/10) % 16;
            pb = stages(whole % 10);
        end
    end

    // stage outputs {g4..g0} for each GRO state
    function [4:0] stages(input integer state);
        case (state)
            0: stages = 5'b01010;
            1: stages = 5'b01011;
            2: stages = 5'b01001;
            3: stages = 5'b01101;
            4: stages = 5'b00101;
            5: stages = 5'b10101;
            6: stages = 5'b10100;
            7: stages = 5'b10110;
            8: stages = 5'b10010;
            default: stages = 5'b11010;
        endcase
    endfunction

    // log edges and ctrl state for the measurements, times in fs
    integer log;
    initial log = $fopen("events.txt", "w");
    always @(posedge clk_out) $fwrite(log, "E %0d\n", $time);
    always @(posedge refclk) $fwrite(log, "R %0d\n", $time);
    always @(posedge inj) $fwrite(log, "I %0d\n", $time);
    always @(posedge inj_late) $fwrite(log, "H %0d %0d\n", $time, q);
    always @(en) $fwrite(log, "W %0d %0d %0d\n", $time, en, sel);

    // log each period just after ctrl reads hit, so fsm, code and hit belong to the same period
    always @(negedge clk) begin
        #1;
        $fwrite(log, "C %0d %0d %0d %0d %0d %0d %0d\n", $time, fsm, lock, code, $signed(delta), hit, step);
        $fflush(log);
    end

    assign dout = {inj, clk, en, sel, hit, q[0], q, ca, pa, cb, pb};
endmodule
