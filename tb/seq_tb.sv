`timescale 1ns / 1ps

module seq_tb;

    localparam int UG_CYCLES = 12;
    localparam int CYCLES = 4000;

    logic CLK = 1'b0;
    logic PD;
    logic UG, READY, CLAMP;
    int failures = 0;
    int checks = 0;
    int seed = 20261224;

    seq #(.UG_CYCLES(UG_CYCLES)) dut (.CLK(CLK), .PD(PD), .UG(UG), .READY(READY), .CLAMP(CLAMP));

    always #25 CLK = ~CLK;

    // reference model, cycle by cycle
    int released = 0;
    int since_release = 0;
    logic model_ug = 1'b1;
    logic model_ready = 1'b0;

    always @(posedge CLK or posedge PD) begin
        if (PD) begin
            released <= 0;
            since_release <= 0;
            model_ug <= 1'b1;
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
        if (UG !== model_ug || READY !== model_ready || CLAMP !== (released < 2)) begin
            failures++;
            if (failures <= 10)
                $display("mismatch at %0t ns: UG %b (model %b), READY %b (model %b), CLAMP %b (model %b)",
                         $time, UG, model_ug, READY, model_ready, CLAMP, released < 2);
        end
    end

    // in power-down only the synchroniser is clocked: no edge of the gated clock once PD is high (R8)
    realtime pd_rise = 0;
    int gated_edges_in_pd = 0;

    always @(posedge PD) pd_rise = $realtime;

    always @(posedge dut.gclk) begin
        if (PD && $realtime > pd_rise) begin
            gated_edges_in_pd++;
            failures++;
            if (gated_edges_in_pd <= 10)
                $display("gated clock edge in power-down at %0t ns", $time);
        end
    end

    // power-down pulses of random length at random times, half of them mid-phase
    initial begin
        // asserted at time zero as an event, so that the asynchronous resets see it as the circuit does
        PD = 1'b1;
        repeat (CYCLES / 40) begin
            #($urandom(seed) % 2000 + 1);
            PD = 1'b0;
            #(($urandom % 30 + 1) * 50 + ($urandom % 2) * 12);
            PD = 1'b1;
            #($urandom % 100 + 1);
            if (UG !== 1'b1 || READY !== 1'b0 || CLAMP !== 1'b1) begin
                failures++;
                $display("outputs not set to unity gain by PD at %0t ns", $time);
            end
        end
        PD = 1'b0;
        #(50 * (UG_CYCLES + 6));
        if (READY !== 1'b1 || UG !== 1'b0 || CLAMP !== 1'b0) begin
            failures++;
            $display("no run state after the last wake: UG %b READY %b", UG, READY);
        end
        $display("gated_edges_in_pd = %0d", gated_edges_in_pd);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
