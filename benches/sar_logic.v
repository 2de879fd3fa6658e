`timescale 1ns / 1ps

// SAR logic of sar_front, run inside ngspice through d_cosim. Every event
// falls on a rising edge of CLOCK, a 100 ns master clock from the bench.

module sar_logic (
    CLOCK, OUTP, OUTN,
    SAMPLE, CMPCLK,
    EN0, EN1, EN2, EN3, EN4, EN5, EN6, EN7, EN8, EN9, EN10,
    DIR0, DIR1, DIR2, DIR3, DIR4, DIR5, DIR6, DIR7, DIR8, DIR9, DIR10,
    CODE0, CODE1, CODE2, CODE3, CODE4, CODE5, CODE6, CODE7, CODE8, CODE9, CODE10, CODE11,
    DONE, UNDECIDED
);
    input CLOCK, OUTP, OUTN;
    output SAMPLE, CMPCLK, DONE, UNDECIDED;
    output EN0, EN1, EN2, EN3, EN4, EN5, EN6, EN7, EN8, EN9, EN10;
    output DIR0, DIR1, DIR2, DIR3, DIR4, DIR5, DIR6, DIR7, DIR8, DIR9, DIR10;
    output CODE0, CODE1, CODE2, CODE3, CODE4, CODE5, CODE6, CODE7, CODE8, CODE9, CODE10, CODE11;

    // Timing in master clock cycles
    localparam CONVERSION = 100;
    localparam TRACK_END = 20;
    localparam FIRST_CYCLE = 22;
    localparam CYCLE = 6;
    localparam EVALUATE = 3;
    localparam STEPS = 12;
    localparam CODE_READY = FIRST_CYCLE + STEPS * CYCLE - 2;

    // The code goes out as D + 1087.5, which is a whole number from 0 to 2175.
    localparam OFFSET = 2175;

    reg SAMPLE, CMPCLK, DONE, UNDECIDED;
    reg [6:0] tick;
    reg [STEPS - 1:0] decisions;
    reg [10:0] enable, direction;
    reg [11:0] code;
    reg unsure;

    assign {EN10, EN9, EN8, EN7, EN6, EN5, EN4, EN3, EN2, EN1, EN0} = enable;
    assign {DIR10, DIR9, DIR8, DIR7, DIR6, DIR5, DIR4, DIR3, DIR2, DIR1, DIR0} = direction;
    assign {CODE11, CODE10, CODE9, CODE8, CODE7, CODE6, CODE5, CODE4, CODE3, CODE2, CODE1, CODE0} = code;

    // Nominal weights of the steps, in units. They are constants here on
    // purpose and never follow the sizes table, so that an array that
    // differs from them shows up as nonlinearity.
    function integer weight;
        input integer step;
        case (step)
            0: weight = 512;
            1: weight = 256;
            2: weight = 128;
            3: weight = 64;
            4: weight = 64;
            5: weight = 32;
            6: weight = 16;
            7: weight = 8;
            8: weight = 4;
            9: weight = 2;
            10: weight = 1;
            default: weight = 0;
        endcase
    endfunction

    // Twice the code, from -2175 to 2175
    function integer twice_code;
        input [STEPS - 1:0] taken;
        integer step;
        begin
            twice_code = taken[STEPS - 1] ? 1 : -1;
            for (step = 0; step < STEPS - 1; step = step + 1)
                twice_code = twice_code + (taken[step] ? 2 : -2) * weight(step);
        end
    endfunction

    // A comparator that has not decided leaves OUTP and OUTN equal or
    // unknown. We take that as OUTP low and flag the conversion.
    wire high = (OUTP === 1'b1) && (OUTN === 1'b0);
    wire low = (OUTP === 1'b0) && (OUTN === 1'b1);

    integer step;

    initial begin
        tick = 0;
        SAMPLE = 0;
        CMPCLK = 0;
        DONE = 0;
        UNDECIDED = 0;
        decisions = 0;
        enable = 0;
        direction = 0;
        code = 0;
        unsure = 0;
    end

    // The bridge passes a slow edge as 0 to X to 1, and Verilog takes both
    // steps as rising edges. Only the step to 1 counts.
    always @(posedge CLOCK) if (CLOCK === 1'b1) begin
        tick <= (tick == CONVERSION - 1) ? 0 : tick + 1;

        // Track, then the bottom plates back at VCM a cycle later. The
        // parked switches hold the plates while the sampling switch takes
        // the top plate to the new input. Released together, the plates
        // floated while the top plate stepped and went up to 0.69 V past
        // their rails.
        if (tick == 0) begin
            SAMPLE <= 1;
            DONE <= 0;
            unsure <= 0;
        end
        if (tick == 1) begin
            enable <= 0;
            direction <= 0;
        end
        if (tick == TRACK_END)
            SAMPLE <= 0;

        // Comparator cycles. The decision is taken on the edge that ends
        // CMPCLK, so the comparator still evaluates while we read it, and
        // the next group moves at once so that the DAC gets the low half.
        if (tick >= FIRST_CYCLE && tick < FIRST_CYCLE + STEPS * CYCLE) begin
            step = (tick - FIRST_CYCLE) / CYCLE;
            if ((tick - FIRST_CYCLE) % CYCLE == 0)
                CMPCLK <= 1;
            if ((tick - FIRST_CYCLE) % CYCLE == EVALUATE) begin
                CMPCLK <= 0;
                decisions[step] <= high;
                if (!high && !low)
                    unsure <= 1;
                if (step < STEPS - 1) begin
                    enable[10 - step] <= 1;
                    direction[10 - step] <= !high;
                end
            end
        end

        // Code out, then the strobe one cycle later
        if (tick == CODE_READY) begin
            code <= (twice_code(decisions) + OFFSET) / 2;
            UNDECIDED <= unsure;
        end
        if (tick == CODE_READY + 1)
            DONE <= 1;
    end
endmodule
