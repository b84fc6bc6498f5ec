module seq #(
    parameter int unsigned UG_CYCLES = 12
) (
    input  logic CLK,
    input  logic PD,
    output logic UG,
    output logic READY,
    output logic CLAMP
);

    localparam int unsigned COUNT_BITS = $clog2(UG_CYCLES + 1);

    logic [1:0] release_sync;
    logic [COUNT_BITS-1:0] count;
    logic run;
    logic gate_open;
    logic gclk;
    logic ug_n;

    // release synchroniser, asserted asynchronously by PD; the only flops clocked in power-down
    always_ff @(posedge CLK or posedge PD) begin
        if (PD) release_sync <= 2'b00;
        else release_sync <= {release_sync[0], 1'b1};
    end

    assign run = release_sync[1];

    // VOUT stays clamped to VREFL until the release has passed the synchroniser, two CLK edges or more,
    // because the OTA's bias restarts in that time and its output would sink below the span first
    assign CLAMP = !run;

    // clock gate: the latch is transparent while CLK is low, so the enable is stable while CLK is high;
    // PD reaches it only through the synchroniser, so its gate is CLK alone
    always_latch begin
        if (!CLK) gate_open <= run;
    end

    assign gclk = CLK & gate_open;

    // unity-gain count, then ready; clocked from the first edge that sees run. PD clears ug_n, so UG is
    // high in power-down and the buffer passes from its parked unity gain straight into the counted one.
    always_ff @(posedge gclk or posedge PD) begin
        if (PD) begin
            count <= '0;
            ug_n  <= 1'b0;
            READY <= 1'b0;
        end else begin
            if (count != COUNT_BITS'(UG_CYCLES)) count <= count + 1'b1;
            ug_n  <= count == COUNT_BITS'(UG_CYCLES);
            READY <= count == COUNT_BITS'(UG_CYCLES) && ug_n;
        end
    end

    assign UG = !ug_n;

endmodule
