// Gabilo pulse generator, divider and TDC, behavioural
`timescale 1fs/1fs

module gabilo_blocks(
    input  refclk, clk_out, inj_en, rst, step,
    input  [2:0] pw,
    input  [1:0] nsel,
    input  [3:0] scramble,
    input  lock, lol, err,
    input  [3:0] fsm,
    input  [7:0] code, delta,
    output reg inj, clk, hit, miss,
    output en, sel, div_out,
    output reg [5:0] q,
    output reg [3:0] ca, cb,
    output reg [4:0] pa, pb,
    output reg [3:0] level);

    // times in fs
    parameter real TG = 1.0e6;
    parameter real TG_STEP = 0.0;
    parameter real PHI0 = 0.37;
    parameter integer D = 300000;
    parameter integer MISS_DELAY = 300000;
    parameter integer PG_DELAY = 100000;
    parameter integer PULSE = 270000;
    parameter integer CLK_DELAY = 200000;
    parameter integer LATCH_DELAY = 200000;
    parameter integer HIT_DELAY = 150000;
    parameter integer STEP_AFTER_TRACK = -1;
    parameter integer STEP_FS = 50000;

    reg clk_d = 0, inj_late = 0, inj_replica = 0;
    reg [1:0] sync = 0;
    reg [2:0] step_sync = 0;
    real phi, t_open;
    integer shift = 0, tracked = -1, log;

    initial begin
        log = $fopen("events.txt", "w");
        inj = 0; clk = 0; hit = 0; miss = 0; q = 0;
        ca = 0; cb = 0; pa = 0; pb = 0; level = 0;
    end

    // reference phase step, counted from the first period in TRACK
    // The step delays everything that the reference drives, as a later reference edge would,
    // so the count, the pulse and the clock are handled in one block to avoid a race.
    always @(posedge refclk) begin
        if (tracked < 0 && fsm == 4'd7) tracked = 0;
        else if (tracked >= 0) tracked = tracked + 1;
        if (STEP_AFTER_TRACK >= 0 && tracked == STEP_AFTER_TRACK) shift = STEP_FS;
        $fwrite(log, "R %0d\n", $time + shift);

        // pulse generator, width scaled from the widest pulse
        if (inj_en) begin
            inj <= #(PG_DELAY + shift) 1'b1;
            inj <= #(PG_DELAY + shift + PULSE*(2 + pw)/9) 1'b0;
        end
        clk <= #(CLK_DELAY + shift) 1'b1;
    end
    always @(negedge refclk) clk <= #(CLK_DELAY + shift) 1'b0;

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
    assign en = q[0] ^ q[2];
    assign sel = ~feedback;
    assign div_out = q[0];

    // hit flop, clocked 150 ps after the inj edge like the transistor latch
    always @(inj) inj_late <= #(HIT_DELAY) inj;
    always @(posedge inj_late) hit <= win_a;

    // miss flop, clocked by inj through a replica of the buffer and divider delay
    always @(inj) inj_replica <= #(MISS_DELAY) inj;
    always @(posedge inj_replica) miss <= ~win_a;

    // GRO phase in stage quanta, advanced exactly while en is high at the held speed level
    initial phi = PHI0;
    always @(posedge en) t_open = $realtime;
    always @(negedge en) begin : latch
        reg a_side;
        integer whole;
        phi = phi + ($realtime - t_open)*10.0/TG*(1.0 + TG_STEP*level);
        phi = phi - 160.0*$floor(phi/160.0);
        whole = $rtoi($floor(phi));
        a_side = sel;
        $fwrite(log, "L %0d %0d %0d %0d\n", $time, a_side, whole, level);
        #(LATCH_DELAY);
        if (a_side) begin
            ca = (whole/10) % 16;
            pa = stages(whole % 10);
        end else begin
            cb = (whole/10) % 16;
            pb = stages(whole % 10);
            level = scramble;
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
    always @(posedge clk_out) $fwrite(log, "E %0d\n", $time);
    always @(posedge inj) $fwrite(log, "I %0d\n", $time);
    always @(posedge inj_late) $fwrite(log, "H %0d %0d\n", $time, q);
    always @(en) $fwrite(log, "W %0d %0d %0d\n", $time, en, sel);

    // log each period just after ctrl reads hit, so fsm, code and hit belong to the same period
    always @(negedge clk) begin
        #1;
        $fwrite(log, "C %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n", $time, fsm, lock, code, $signed(delta), hit,
                step, miss, lol, err, level);
        $fflush(log);
    end
endmodule
