module seq #(
    parameter int unsigned UG_CYCLES = 12
) (
    input  logic CLK,
    input  logic PD,
    output logic UG,
    output logic READY
);

    localparam int unsigned COUNT_BITS = $clog2(UG_CYCLES + 1);

    logic [1:0] release_sync;
    logic [COUNT_BITS-1:0] count;
    logic run;

    // release synchroniser, asserted asynchronously by PD
    always_ff @(posedge CLK or posedge PD) begin
        if (PD) release_sync <= 2'b00;
        else release_sync <= {release_sync[0], 1'b1};
    end

    assign run = release_sync[1];

    // unity-gain count, then ready
    always_ff @(posedge CLK or posedge PD) begin
        if (PD) begin
            count <= '0;
            UG    <= 1'b0;
            READY <= 1'b0;
        end else if (run) begin
            if (count != COUNT_BITS'(UG_CYCLES)) count <= count + 1'b1;
            UG    <= count != COUNT_BITS'(UG_CYCLES);
            READY <= count == COUNT_BITS'(UG_CYCLES) && !UG;
        end
    end

endmodule
