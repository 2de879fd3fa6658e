`timescale 1ns / 1ps

// Drives benches/sar_logic.v with a comparator that answers a chosen
// pattern, and prints what the model did as "name = values" lines.

module sar_logic_tb;
    reg clock = 0;
    reg outp = 0;
    reg outn = 0;
    wire sample, cmpclk, done, undecided;
    wire [10:0] en, dir;
    wire [11:0] code;

    sar_logic dut (
        .CLOCK(clock), .OUTP(outp), .OUTN(outn),
        .SAMPLE(sample), .CMPCLK(cmpclk),
        .EN0(en[0]), .EN1(en[1]), .EN2(en[2]), .EN3(en[3]), .EN4(en[4]), .EN5(en[5]),
        .EN6(en[6]), .EN7(en[7]), .EN8(en[8]), .EN9(en[9]), .EN10(en[10]),
        .DIR0(dir[0]), .DIR1(dir[1]), .DIR2(dir[2]), .DIR3(dir[3]), .DIR4(dir[4]), .DIR5(dir[5]),
        .DIR6(dir[6]), .DIR7(dir[7]), .DIR8(dir[8]), .DIR9(dir[9]), .DIR10(dir[10]),
        .CODE0(code[0]), .CODE1(code[1]), .CODE2(code[2]), .CODE3(code[3]), .CODE4(code[4]),
        .CODE5(code[5]), .CODE6(code[6]), .CODE7(code[7]), .CODE8(code[8]), .CODE9(code[9]),
        .CODE10(code[10]), .CODE11(code[11]),
        .DONE(done), .UNDECIDED(undecided)
    );

    // Conversions and the comparator's answer at each step, bit 0 first.
    // A set bit in stuck leaves both outputs low at that step.
    localparam RUNS = 17;
    reg [11:0] answers [0:RUNS - 1];
    reg [11:0] stuck [0:RUNS - 1];
    integer run, group;

    initial begin
        answers[0] = 12'b000000000000;
        for (run = 1; run <= 12; run = run + 1)
            answers[run] = 12'b1 << (run - 1);
        answers[13] = 12'b111111111111;
        answers[14] = 12'b101011001101;
        answers[15] = 12'b101011001101;
        answers[16] = 12'b101011001101;
        for (run = 0; run < RUNS; run = run + 1)
            stuck[run] = 0;
        stuck[15] = 12'b000000001000;
    end

    // Master clock, first rising edge at 50 ns
    always #50 clock = !clock;

    // Conversion count, and the length of the timed conversion
    localparam TIMED = 1;
    integer conversion = -1;
    integer decision = 0;
    real start;
    real length;
    always @(posedge sample) begin
        conversion = conversion + 1;
        decision = 0;
        if (conversion == TIMED + 1)
            length = $realtime - start;
        start = $realtime;
    end

    // Comparator, deciding 20 ns into CMPCLK and reset 1 ns after it
    always @(posedge cmpclk) begin
        #20;
        if (stuck[conversion][decision]) begin
            outp = 0;
            outn = 0;
        end else begin
            outp = answers[conversion][decision];
            outn = !answers[conversion][decision];
        end
        decision = decision + 1;
    end
    always @(negedge cmpclk) begin
        #1;
        outp = 0;
        outn = 0;
    end

    // Timing of one conversion, relative to its start
    real sample_fall, first_rise, first_fall, last_rise, last_fall, code_time, done_time;
    integer clocks = 0;
    integer released = 1;
    integer held = 1;
    reg [10:0] previous_en = 0;
    reg [8 * 64 - 1:0] order_text, move_text, direction_text;
    initial begin
        order_text = "";
        move_text = "";
        direction_text = "";
    end

    always @(negedge sample) if (conversion == TIMED) sample_fall = $realtime - start;
    always @(posedge cmpclk) if (conversion == TIMED) begin
        clocks = clocks + 1;
        if (clocks == 1) first_rise = $realtime - start;
        last_rise = $realtime - start;
    end
    always @(negedge cmpclk) if (conversion == TIMED) begin
        if (clocks == 1) first_fall = $realtime - start;
        last_fall = $realtime - start;
    end
    always @(code) if (conversion == TIMED) code_time = $realtime - start;
    always @(posedge done) if (conversion == TIMED) done_time = $realtime - start;

    // Every group still parked as SAMPLE rises, and back at VCM a cycle
    // later. Every conversion but the first leaves all eleven groups moved.
    always @(posedge sample) begin
        #1;
        if (conversion > 0 && en !== 11'h7ff)
            held = 0;
        #100;
        if (en !== 0 || dir !== 0)
            released = 0;
    end

    // Group order, move times and directions in conversion 14. DIR is read
    // 1 ns after EN, since both change on the same edge.
    real moved;
    always @(en) begin
        moved = $realtime;
        #1;
        for (group = 10; group >= 0; group = group - 1)
            if (en[group] && !previous_en[group] && conversion == 14) begin
                $sformat(order_text, "%0s %0d", order_text, group);
                $sformat(move_text, "%0s %0.0f", move_text, moved - start);
                $sformat(direction_text, "%0s %0d", direction_text, dir[group]);
            end
        previous_en = en;
    end

    // Codes and flags, read on DONE
    integer codes [0:RUNS - 1];
    integer flags [0:RUNS - 1];
    always @(posedge done) begin
        codes[conversion] = code;
        flags[conversion] = undecided;
    end

    // Report
    reg [8 * 256 - 1:0] text;
    initial begin
        wait (conversion == RUNS);
        $display("sample_fall = %0.0f", sample_fall);
        $display("first_cycle = %0.0f %0.0f", first_rise, first_fall);
        $display("last_cycle = %0.0f %0.0f", last_rise, last_fall);
        $display("cycles = %0d", clocks);
        $display("code_time = %0.0f", code_time);
        $display("done_time = %0.0f", done_time);
        $display("length = %0.0f", length);
        $display("released = %0d", released);
        $display("held = %0d", held);
        $display("order =%0s", order_text);
        $display("moves =%0s", move_text);
        $display("directions =%0s", direction_text);
        text = "";
        for (run = 0; run < RUNS; run = run + 1)
            $sformat(text, "%0s %0d", text, codes[run]);
        $display("codes =%0s", text);
        text = "";
        for (run = 0; run < RUNS; run = run + 1)
            $sformat(text, "%0s %0d", text, flags[run]);
        $display("flags =%0s", text);
        $finish;
    end
endmodule
