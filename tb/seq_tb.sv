`timescale 1ns / 1ps

module seq_tb;

    localparam int UG_CYCLES = 12;
    localparam int CYCLES = 4000;

    logic CLK = 1'b0;
    logic PD = 1'b1;
    logic UG, READY;
    int failures = 0;
    int checks = 0;
    int seed = 20261224;

    seq #(.UG_CYCLES(UG_CYCLES)) dut (.CLK(CLK), .PD(PD), .UG(UG), .READY(READY));

    always #25 CLK = ~CLK;

    // reference model, cycle by cycle
    int released = 0;
    int since_release = 0;
    logic model_ug = 1'b0;
    logic model_ready = 1'b0;

    always @(posedge CLK or posedge PD) begin
        if (PD) begin
            released <= 0;
            since_release <= 0;
            model_ug <= 1'b0;
            model_ready <= 1'b0;
        end else begin
            released <= released < 2 ? released + 1 : 2;
            if (released == 2) begin
                since_release <= since_release + 1;
                model_ug <= since_release < UG_CYCLES;
                model_ready <= since_release > UG_CYCLES;
            end
        end
    end

    // compare just before each edge and while PD is high
    always @(negedge CLK) begin
        checks++;
        if (UG !== model_ug || READY !== model_ready) begin
            failures++;
            if (failures <= 10)
                $display("mismatch at %0t ns: UG %b (model %b), READY %b (model %b)", $time, UG, model_ug, READY, model_ready);
        end
    end

    // power-down pulses of random length at random times, half of them mid-phase
    initial begin
        repeat (CYCLES / 40) begin
            #($urandom(seed) % 2000 + 1);
            PD = 1'b0;
            #(($urandom % 30 + 1) * 50 + ($urandom % 2) * 12);
            PD = 1'b1;
            #($urandom % 100 + 1);
            if (UG !== 1'b0 || READY !== 1'b0) begin
                failures++;
                $display("outputs not cleared by PD at %0t ns", $time);
            end
        end
        PD = 1'b0;
        #(50 * (UG_CYCLES + 6));
        if (READY !== 1'b1 || UG !== 1'b0) begin
            failures++;
            $display("no run state after the last wake: UG %b READY %b", UG, READY);
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
