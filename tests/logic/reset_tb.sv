// Sequencer reset from unknown registers

`ifndef DUT
`define DUT sequencer
`endif

module reset_tb;
    timeunit 1ns;
    timeprecision 1ps;

    localparam time PERIOD = 250_000;
    localparam time HALF = PERIOD / 2;
    localparam int REPORT_LIMIT = 20;

    // Check 50 ns after each change, well past the unit delays of the gate netlist.
    localparam time SETTLE = 50;

    logic CLK = 1'b0;
    logic PD = 1'b0;
    wire BIAS_EN, HOLD, READY, DITHER0, DITHER1;

    `DUT dut (
        .CLK(CLK), .PD(PD), .BIAS_EN(BIAS_EN), .HOLD(HOLD), .READY(READY),
        .DITHER0(DITHER0), .DITHER1(DITHER1)
    );

    always #(HALF) CLK = ~CLK;

    string target = "rtl";
    bit armed = 1'b0;
    int unknown = 0;
    int checks = 0;

    task automatic check(string where);
        logic [4:0] seen;
        seen = {BIAS_EN, HOLD, READY, DITHER0, DITHER1};
        checks++;
        if ($isunknown(seen)) begin
            for (int i = 0; i < 5; i++) if ($isunknown(seen[i])) unknown++;
            if (unknown <= REPORT_LIMIT)
                $display("UNKNOWN at %0t after %s: BIAS_EN HOLD READY DITHER0 DITHER1 read %b", $time, where, seen);
        end
    endtask

    // check every CLK edge and PD change
    always @(CLK) begin
        #(SETTLE);
        if (armed) check(CLK ? "rising CLK" : "falling CLK");
    end

    always @(PD) begin
        #(SETTLE);
        if (armed) check(PD ? "PD rise" : "PD fall");
    end

    task automatic after_edges(int count, time phase);
        repeat (count) @(posedge CLK);
        #(phase);
    endtask

    initial begin
        void'($value$plusargs("target=%s", target));
        $timeformat(-9, 0, " ns", 0);

        // run the clock with every register unknown
        after_edges(3, HALF + HALF / 2);
        $display("reset test on %s: before PD the outputs BIAS_EN HOLD READY DITHER0 DITHER1 read %b",
                 target, {BIAS_EN, HOLD, READY, DITHER0, DITHER1});

        // assert PD, then release it for 300 cycles
        armed = 1'b1;
        PD = 1'b1;
        after_edges(3, HALF + HALF / 2);
        PD = 1'b0;
        after_edges(300, HALF / 4);

        // pulse PD within the high phase, then release just after a rising edge
        PD = 1'b1;
        #(HALF / 2);
        PD = 1'b0;
        after_edges(2, HALF / 2);
        PD = 1'b1;
        after_edges(1, 1);
        PD = 1'b0;
        after_edges(100, HALF / 2);

        $display("reset test on %s: %0d unknown outputs in %0d checks", target, unknown, checks);
        $finish;
    end

endmodule
