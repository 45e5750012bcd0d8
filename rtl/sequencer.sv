// Power-up sequencer and dither generator

module sequencer (
    input  logic CLK,
    input  logic PD,
    output logic BIAS_EN,
    output logic HOLD,
    output logic READY,
    output logic DITHER0,
    output logic DITHER1
);

    // READY rises on this rising CLK edge after PD falls, the two synchroniser edges included
    localparam int unsigned DELAY = 32;
    localparam int unsigned SYNC_STAGES = 2;
    localparam logic [4:0] LAST_COUNT = 5'(DELAY - SYNC_STAGES - 1);

    // dither sequence, x^17 + x^14 + 1, two steps a cycle from all ones
    localparam int unsigned LFSR_BITS = 17;
    localparam logic [LFSR_BITS-1:0] LFSR_SEED = '1;

    logic [SYNC_STAGES-1:0] release_sync;
    logic [4:0] count;
    logic [LFSR_BITS-1:0] lfsr;
    logic running;

    // enable the bias and clocks at once
    assign BIAS_EN = ~PD;

    // synchronise the release of PD
    always_ff @(posedge CLK or posedge PD) begin
        if (PD) release_sync <= '0;
        else    release_sync <= {release_sync[SYNC_STAGES-2:0], ~PD};
    end

    assign running = release_sync[SYNC_STAGES-1];

    // count to READY, then stop
    always_ff @(posedge CLK or posedge PD) begin
        if (PD) begin
            count <= '0;
            READY <= 1'b0;
        end else if (running && !READY) begin
            if (count == LAST_COUNT) READY <= 1'b1;
            else                     count <= count + 5'd1;
        end
    end

    assign HOLD = ~READY;

    // step the dither sequence twice in every cycle once running
    function automatic logic [LFSR_BITS-1:0] step(input logic [LFSR_BITS-1:0] state);
        return {state[LFSR_BITS-2:0], state[LFSR_BITS-1] ^ state[LFSR_BITS-4]};
    endfunction

    always_ff @(posedge CLK or posedge PD) begin
        if (PD)           lfsr <= LFSR_SEED;
        else if (running) lfsr <= step(step(lfsr));
    end

    assign DITHER0 = lfsr[0];
    assign DITHER1 = lfsr[1];

endmodule
