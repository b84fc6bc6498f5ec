`timescale 1ns / 1ps

module seq_reset;

    logic CLK = 1'bx;
    logic PD = 1'bx;
    logic UG, READY, CLAMP;
    int unknown = 0;

    seq dut (.CLK(CLK), .PD(PD), .UG(UG), .READY(READY), .CLAMP(CLAMP));

    // every register starts unknown; power-down alone must clear the outputs
    initial begin
        #10 PD = 1'b1;
        #10;
        if ($isunknown(UG)) unknown++;
        if ($isunknown(READY)) unknown++;
        if ($isunknown(CLAMP)) unknown++;

        // a clock that starts unknown must not disturb them
        CLK = 1'b0;
        repeat (4) #25 CLK = ~CLK;
        if ($isunknown({UG, READY, CLAMP}) || !UG || READY || !CLAMP) unknown++;

        // released, outputs stay known through the wake-up
        PD = 1'b0;
        repeat (40) begin
            #25 CLK = ~CLK;
            if ($isunknown({UG, READY, CLAMP})) unknown++;
        end
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
