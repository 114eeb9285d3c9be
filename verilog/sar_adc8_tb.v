// sar_adc8 testbench

`timescale 1ns / 1fs

module sar_adc8_tb;

    parameter WEIGHTS = "tests/cases/weights_tt.hex";
    parameter INPUTS = "build/verilog/inputs.hex";
    parameter real OFFSET = 0.0;
    parameter real NOISE = 0.0;
    parameter integer SEED = 1;
    parameter real STROBE_NS = 1.5;
    parameter real DECISION_NS = 1.0;
    parameter real SETTLE_NS = 3.5;
    parameter real PERIOD_NS = 50.0;
    parameter real TRACK_NS = 5.0;
    parameter real VREF_V = 1.8;
    parameter real VCM_V = 0.9;
    parameter integer LIMIT = 4096;

    reg [63:0] inputs [0:2*LIMIT];
    real vinp, vinn, vref, vcm, vdd, vss;
    reg clks;
    wire [7:0] code;
    wire ready;

    reg [7:0] bits;
    integer count, index, decisions;
    real fall, ready_ns;
    string times;

    sar_adc8 #(
        .WEIGHTS(WEIGHTS), .OFFSET(OFFSET), .NOISE(NOISE), .SEED(SEED),
        .STROBE_NS(STROBE_NS), .DECISION_NS(DECISION_NS), .SETTLE_NS(SETTLE_NS)
    ) dut (
        .VINP(vinp), .VINN(vinn), .CLKS(clks), .D(code), .RDY(ready),
        .VREF(vref), .VCM(vcm), .VDD(vdd), .VSS(vss)
    );

    // Record each decision in its order
    always @(dut.decided) begin
        bits = {bits[6:0], dut.higher};
        decisions = decisions + 1;
        times = {times, $sformatf(" %.3f", $realtime - fall)};
    end

    always @(posedge ready) ready_ns = $realtime - fall;

    initial begin
        vref = VREF_V;
        vcm = VCM_V;
        vdd = 1.8;
        vss = 0.0;
        vinp = VCM_V;
        vinn = VCM_V;
        clks = 1'b1;

        // Read the held inputs, VINP and VINN a line
        $readmemh(INPUTS, inputs);
        count = 0;
        while (count < LIMIT && ^inputs[2 * count] !== 1'bx) count = count + 1;
        if (count == 0) $fatal(1, "sar_adc8_tb: no inputs in %0s", INPUTS);
        if (^inputs[2 * count - 1] === 1'bx) $fatal(1, "sar_adc8_tb: input %0d of %0s has no VINN", count - 1, INPUTS);
        $display("sar_adc8_tb: %0d inputs from %0s, weights %0s", count, INPUTS, WEIGHTS);

        for (index = 0; index < count; index = index + 1) begin
            // Track, then sample on the falling edge
            vinp = $bitstoreal(inputs[2 * index]);
            vinn = $bitstoreal(inputs[2 * index + 1]);
            #(TRACK_NS);
            bits = 8'd0;
            decisions = 0;
            times = "";
            ready_ns = -1.0;
            fall = $realtime;
            clks = 1'b0;

            // Report the conversion before the next rising edge
            #(PERIOD_NS - TRACK_NS - 0.001);
            if (ready === 1'b1)
                $display("conversion %0d vinp %.17g vinn %.17g bits %b code %0d decisions %0d ready %.3f at%0s",
                         index, vinp, vinn, bits, code, decisions, ready_ns, times);
            else
                $display("conversion %0d vinp %.17g vinn %.17g bits %b code %0d decisions %0d ready none at%0s",
                         index, vinp, vinn, bits, code, decisions, times);
            #0.001 clks = 1'b1;
            #0.001;
            if (ready !== 1'b0 || code !== 8'd0)
                $display("error: RDY or D not cleared when CLKS rose after conversion %0d", index);
        end
        $display("sar_adc8_tb: done");
        $finish;
    end

endmodule
