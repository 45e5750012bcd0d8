// Sequencer bench against a reference model

module sequencer_tb;
    timeunit 1ps;
    timeprecision 1ps;

    // 4 kHz CLK
    localparam time PERIOD = 64'd250_000_000;
    localparam time HALF = PERIOD / 2;
    localparam time NUDGE = 2;
    localparam time SETTLE = 1;
    localparam int READY_EDGE = 32;
    localparam int SYNC_EDGES = 2;
    localparam int SEQUENCE_LENGTH = 1 << 18;
    localparam int SEED = 20261;
    localparam int REPORT_LIMIT = 20;

    logic CLK = 1'b0;
    logic PD = 1'b0;
    wire BIAS_EN, HOLD, READY, DITHER0, DITHER1;

    sequencer dut (
        .CLK(CLK), .PD(PD), .BIAS_EN(BIAS_EN), .HOLD(HOLD), .READY(READY),
        .DITHER0(DITHER0), .DITHER1(DITHER1)
    );

    always #(HALF) CLK = ~CLK;

    // tabulate the dither bits of x^17 + x^14 + 1 from the all-ones seed
    // After n steps, state[i] holds bit n + 16 - i of the sequence.
    bit dither_bits [SEQUENCE_LENGTH];

    initial begin
        for (int k = 0; k < 17; k++) dither_bits[k] = 1'b1;
        for (int k = 17; k < SEQUENCE_LENGTH; k++) dither_bits[k] = dither_bits[k-14] ^ dither_bits[k-17];
    end

    // A release at the same instant as a rising CLK edge may count that edge or not. The model
    // then keeps both readings alive and drops the one that the outputs first contradict.
    int edges = 0;
    bit late_reading = 1'b0;
    time last_fall = 0;
    bit armed = 1'b0;

    int mismatches = 0;
    int rising_checked = 0;
    int falling_checked = 0;
    int pd_changes = 0;
    int pulses = 0;

    function automatic logic [4:0] expected(int count);
        int steps;
        logic ready;
        steps = count > SYNC_EDGES ? 2 * (count - SYNC_EDGES) : 0;
        if (steps + 16 >= SEQUENCE_LENGTH) $fatal(1, "run longer than the model's dither table");
        ready = count >= READY_EDGE;
        return {~PD, ~ready, ready, dither_bits[steps + 16], dither_bits[steps + 15]};
    endfunction

    function automatic int misses(int count);
        logic [4:0] want, seen;
        int n = 0;
        want = expected(count);
        seen = {BIAS_EN, HOLD, READY, DITHER0, DITHER1};
        for (int i = 0; i < 5; i++) if (seen[i] !== want[i]) n++;
        return n;
    endfunction

    task automatic check(string where);
        int primary, late;
        logic [4:0] want;

        primary = misses(edges);
        if (late_reading) begin
            late = misses(edges - 1);
            if (primary != 0 && late < primary) begin
                edges = edges - 1;
                primary = late;
                late_reading = 1'b0;
            end else if (late != 0) begin
                late_reading = 1'b0;
            end
        end

        if (primary != 0) begin
            mismatches += primary;
            if (mismatches - primary < REPORT_LIMIT) begin
                want = expected(edges);
                $display("MISMATCH at %0t ps after %s, edge %0d since release: BIAS_EN HOLD READY DITHER0 DITHER1 read %b%b%b%b%b, model %b",
                         $time, where, edges, BIAS_EN, HOLD, READY, DITHER0, DITHER1, want);
            end
        end
    endtask

    // count and check rising edges
    always @(posedge CLK) begin : rising
        time edge_time;
        edge_time = $time;
        #(SETTLE);
        if (PD) begin
            edges = 0;
            late_reading = 1'b0;
        end else if (last_fall < edge_time) begin
            edges++;
        end else if (last_fall == edge_time) begin
            edges = 1;
            late_reading = 1'b1;
        end
        if (armed) begin
            check("rising CLK");
            rising_checked++;
        end
    end

    // check falling edges
    always @(negedge CLK) begin
        #(SETTLE);
        if (armed) begin
            check("falling CLK");
            falling_checked++;
        end
    end

    // follow and check PD changes
    always @(PD) begin
        if (PD) begin
            edges = 0;
            late_reading = 1'b0;
        end else begin
            last_fall = $time;
        end
        #(SETTLE);
        if (armed) begin
            check(PD ? "PD rise" : "PD fall");
            pd_changes++;
        end
    end

    // wait for rising edges, then a phase
    task automatic after_edges(int count, time phase);
        repeat (count) @(posedge CLK);
        #(phase);
    endtask

    task automatic raise;
        PD = 1'b1;
        pulses++;
    endtask

    task automatic release_pd;
        PD = 1'b0;
    endtask

    task automatic section_done(string name);
        $display("%s done, %0d pulses and %0d rising edges so far, %0d mismatches", name, pulses, rising_checked, mismatches);
    endtask

    time phases [6];
    int high_cycles [4] = '{0, 1, 2, 7};
    time short_starts [2];
    time short_widths [7];
    int long_cycles [6] = '{3, 31, 32, 33, 100, 1000};
    time interrupt_phases [3];
    int seed = SEED;

    initial begin
        phases = '{0, NUDGE, HALF / 2, HALF, HALF + HALF / 2, PERIOD - NUDGE};
        short_starts = '{NUDGE, HALF + NUDGE};
        short_widths = '{2, 10, 1000, 1_000_000, HALF / 4, HALF / 2, HALF - 2 * NUDGE};
        interrupt_phases = '{NUDGE, HALF, PERIOD - NUDGE};

        // start from reset
        after_edges(2, HALF / 2);
        armed = 1'b1;
        raise();
        after_edges(2, HALF + HALF / 2);
        release_pd();
        after_edges(READY_EDGE + 8, 0);
        section_done("first release");

        // release at every phase of CLK from every phase, after 0 to 7 cycles high
        foreach (phases[r]) begin
            foreach (phases[f]) begin
                foreach (high_cycles[c]) begin
                    if (high_cycles[c] > 0 || phases[f] > phases[r]) begin
                        after_edges(1, phases[r]);
                        raise();
                        if (high_cycles[c] == 0) #(phases[f] - phases[r]);
                        else after_edges(high_cycles[c], phases[f]);
                        release_pd();
                        after_edges(READY_EDGE + 4, 0);
                    end
                end
            end
        end
        section_done("phase sweep");

        // pulse PD within one phase of CLK
        foreach (short_starts[s]) begin
            foreach (short_widths[w]) begin
                after_edges(1, short_starts[s]);
                raise();
                #(short_widths[w]);
                release_pd();
                after_edges(READY_EDGE + 4, 0);
            end
        end
        section_done("short pulses");

        // hold PD for many cycles
        foreach (long_cycles[c]) begin
            after_edges(1, HALF + HALF / 2);
            raise();
            after_edges(long_cycles[c], HALF / 2);
            release_pd();
            after_edges(READY_EDGE + 4, 0);
        end
        section_done("long pulses");

        // raise PD again after every count of edges from the release
        for (int count = 0; count <= READY_EDGE + 3; count++) begin
            foreach (interrupt_phases[p]) begin
                after_edges(1, HALF / 2);
                raise();
                after_edges(1, HALF + HALF / 2);
                release_pd();
                after_edges(count, interrupt_phases[p]);
                raise();
                after_edges(1, HALF + HALF / 2);
                release_pd();
                after_edges(READY_EDGE + 4, 0);
            end
        end
        section_done("interrupted count");

        // pulse PD at random with a fixed seed
        // Times lie on a 1 ns grid, and pulses under 1 ns end before the next grid point, so
        // no PD change falls on a check 1 ps after a CLK edge.
        for (int n = 0; n < 400; n++) begin
            time start, width;
            int kind, low_edges;
            start = 1000 * ($unsigned($random(seed)) % (PERIOD / 1000));
            kind = $unsigned($random(seed)) % 10;
            if (kind < 2) width = 2 + $unsigned($random(seed)) % 997;
            else if (kind < 6) width = 1000 * (1 + $unsigned($random(seed)) % (PERIOD / 1000));
            else width = 1000 * (1 + $unsigned($random(seed)) % (40 * PERIOD / 1000));
            low_edges = ($unsigned($random(seed)) % 10 < 4) ? $unsigned($random(seed)) % (READY_EDGE + 2)
                                                            : READY_EDGE + $unsigned($random(seed)) % 40;
            after_edges(1, start);
            raise();
            #(width);
            release_pd();
            after_edges(low_edges, 0);
        end
        section_done("random pulses");

        // run long twice, then through the whole dither period
        after_edges(1, HALF / 2);
        raise();
        after_edges(2, NUDGE);
        release_pd();
        after_edges(4000, 0);
        after_edges(1, HALF + HALF / 2);
        raise();
        after_edges(3, PERIOD - NUDGE);
        release_pd();
        after_edges(4000, 0);
        section_done("two 4000-cycle runs");
        after_edges(1, HALF);
        raise();
        after_edges(1, HALF + HALF / 2);
        release_pd();
        after_edges(66_000, 0);
        section_done("full dither period");

        // pulse once more to check the reset after the long run
        after_edges(1, HALF / 2);
        raise();
        after_edges(1, HALF / 2);
        release_pd();
        after_edges(READY_EDGE + 4, NUDGE);

        $display("checked %0d rising and %0d falling CLK edges and %0d PD changes over %0d PD pulses",
                 rising_checked, falling_checked, pd_changes, pulses);
        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule
