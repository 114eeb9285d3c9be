// sar_adc8 behavioural model

`timescale 1ns / 1fs

module sar_adc8 #(
    parameter WEIGHTS = "tests/cases/weights_tt.hex",
    parameter real OFFSET = 0.0,
    parameter real NOISE = 0.0,
    parameter integer SEED = 1,
    parameter real STROBE_NS = 1.5,
    parameter real DECISION_NS = 1.0,
    parameter real SETTLE_NS = 3.5
) (
    input real VINP,
    input real VINN,
    input wire CLKS,
    output reg [7:0] D,
    output reg RDY,
    input real VREF,
    input real VCM,
    input real VDD,
    input real VSS
);

    localparam STEPS = 7;
    localparam PLATES = 2 * 12;
    // Steps of the one-unit bits (weights 8 and 1), which have no L half
    localparam [STEPS-1:0] SINGLE = 7'b1001000;
    localparam real SMALLEST = 1.0e-6;

    // One slot more than the plates, which must stay empty, so that a file
    // with extra words fails instead of loading its first 24
    reg [63:0] words [0:PLATES];
    real high_p [0:STEPS-1];
    real low_p [0:STEPS-1];
    real high_n [0:STEPS-1];
    real low_n [0:STEPS-1];

    real top_p, top_n, threshold, value;
    reg higher;
    integer step, plate, side, cycle, seed;
    event decided;

    // Load the weights
    initial begin
        D = 8'd0;
        RDY = 1'b0;
        seed = SEED;

        $readmemh(WEIGHTS, words);
        for (plate = 0; plate < PLATES; plate = plate + 1) begin
            value = $bitstoreal(words[plate]);
            if (^words[plate] === 1'bx)
                $fatal(1, "sar_adc8: weights file %0s is missing or garbled at word %0d", WEIGHTS, plate + 1);
            if (!(value > SMALLEST && value < 1.0))
                $fatal(1, "sar_adc8: weight %0d of %0s is %g, not between %g and 1", plate + 1, WEIGHTS, value, SMALLEST);
        end
        if (^words[PLATES] !== 1'bx)
            $fatal(1, "sar_adc8: weights file %0s holds more than %0d words", WEIGHTS, PLATES);

        // Split the words into the halves of each step, P side first
        plate = 0;
        for (side = 0; side < 2; side = side + 1)
            for (step = 0; step < STEPS; step = step + 1) begin
                value = $bitstoreal(words[plate]);
                if (side == 0) high_p[step] = value; else high_n[step] = value;
                plate = plate + 1;
                value = 0.0;
                if (!SINGLE[step]) begin
                    value = $bitstoreal(words[plate]);
                    plate = plate + 1;
                end
                if (side == 0) low_p[step] = value; else low_n[step] = value;
            end
    end

    // Compare the top nodes
    task decide(input integer position);
        begin
            threshold = OFFSET;
            if (NOISE != 0.0)
                threshold = threshold - NOISE * $dist_normal(seed, 0, 1000000) / 1.0e6;
            higher = top_p > top_n + threshold;
            D[position] = higher;
            -> decided;
        end
    endtask

    // Move the plates of one step after its decision
    task switch_plates(input integer index);
        begin
            if (SINGLE[index]) begin
                if (higher) top_n = top_n + VREF * high_n[index];
                else top_p = top_p + VREF * high_p[index];
            end else if (higher) begin
                top_p = top_p - VREF * high_p[index];
                top_n = top_n + VREF * low_n[index];
            end else begin
                top_p = top_p + VREF * low_p[index];
                top_n = top_n - VREF * high_n[index];
            end
        end
    endtask

    // Convert after the falling edge
    always @(negedge CLKS) begin : conversion
        top_p = (VINP - VINN) / 2.0;
        top_n = -top_p;

        #(STROBE_NS + DECISION_NS) decide(7);
        for (cycle = 0; cycle < STEPS; cycle = cycle + 1) begin
            switch_plates(cycle);
            #(SETTLE_NS + DECISION_NS) decide(6 - cycle);
        end

        RDY = 1'b1;
    end

    // Clear the registers while tracking
    always @(posedge CLKS) begin
        disable conversion;
        D = 8'd0;
        RDY = 1'b0;
    end

endmodule
