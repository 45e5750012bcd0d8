// Power-up sequencer

module sequencer (
    input  logic CLK,
    input  logic PD,
    output logic BIAS_EN,
    output logic HOLD,
    output logic READY
);

    // READY rises on this rising CLK edge after PD falls, the two synchroniser edges included
    localparam int unsigned DELAY = 32;
    localparam int unsigned SYNC_STAGES = 2;
    localparam logic [4:0] LAST_COUNT = 5'(DELAY - SYNC_STAGES - 1);

    logic [SYNC_STAGES-1:0] release_sync;
    logic [4:0] count;

    // enable the bias and clocks at once
    assign BIAS_EN = ~PD;

    // synchronise the release of PD
    always_ff @(posedge CLK or posedge PD) begin
        if (PD) release_sync <= '0;
        else    release_sync <= {release_sync[SYNC_STAGES-2:0], ~PD};
    end

    // count to READY, then stop
    always_ff @(posedge CLK or posedge PD) begin
        if (PD) begin
            count <= '0;
            READY <= 1'b0;
        end else if (release_sync[SYNC_STAGES-1] && !READY) begin
            if (count == LAST_COUNT) READY <= 1'b1;
            else                     count <= count + 5'd1;
        end
    end

    assign HOLD = ~READY;

endmodule
