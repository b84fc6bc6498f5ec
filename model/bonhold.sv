`timescale 1ns / 1ps

module bonhold #(
    parameter int unsigned UG_CYCLES = 12,  // the sequencer's unity-gain count, as rtl/seq.sv
    parameter real D_WINDOW_NS = 5.0,       // D may change up to this long after a CLK edge
    parameter bit CHECK_D_TIMING = 1'b1     // warn when D changes later than that
) (
    input  logic D0,
    input  logic D1,
    input  logic D2,
    input  logic D3,
    input  logic D4,
    input  logic D5,
    input  logic D6,
    input  logic D7,
    input  logic CLK,
    input  logic PD,
    input  real  VREFH,
    input  real  VREFL,
    input  real  VCM,
    input  real  IBIAS,
    output logic READY,
    output real  VOUT,
    input  wire  VDD,
    input  wire  VSS
);

    // a quiet NaN, for VOUT while the state is unknown
    function automatic real not_a_number();
        return $bitstoreal(64'h7FF8_0000_0000_0000);
    endfunction

    logic UG;
    logic CLAMP;
    logic seq_pd;
    logic seq_ready;
    logic [7:0] d;
    int code = -1;  // the code taken at the last CLK edge, -1 while unknown
    realtime last_edge = -1.0;
    int late_changes = 0;

    // the sequencer itself, not a copy of its count
    seq #(.UG_CYCLES(UG_CYCLES)) u_seq (.CLK(CLK), .PD(seq_pd), .UG(UG), .READY(seq_ready), .CLAMP(CLAMP));

    // PD as the sequencer sees it, with a rising edge at time 0 when PD starts high, so that a PD held from the
    // start resets the sequencer as it does the transistors
    initial begin
        seq_pd = 1'bx;
        #0 seq_pd = PD;
    end

    always @(PD) seq_pd = PD;

    assign READY = PD === 1'b1 ? 1'b0 : seq_ready;

    assign d = {D7, D6, D5, D4, D3, D2, D1, D0};

    // D as it stood at the edge: a D driven by a flop on the same edge changes in a later region of the time step
    always @(posedge CLK or negedge CLK) begin
        code = (^d) === 1'bx ? -1 : int'(d);
        last_edge = $realtime;
    end

    always @(d) begin
        if (CHECK_D_TIMING && last_edge >= 0.0 && $realtime - last_edge > D_WINDOW_NS) begin
            late_changes++;
            if (late_changes <= 10)
                $display("bonhold %m: D changed %.3f ns after the CLK edge at %.3f ns, later than %.1f ns",
                         $realtime - last_edge, last_edge, D_WINDOW_NS);
        end
    end

    always @* begin
        if (PD === 1'b1) VOUT = VREFL;
        else if (PD !== 1'b0 || (^{CLAMP, UG}) === 1'bx) VOUT = not_a_number();  // Icarus 13 gives $isunknown of a concatenation as 1
        else if (CLAMP) VOUT = VREFL;
        else if (UG) VOUT = VCM;
        // the two holds between UG falling and READY rising hold no code in the transistors (doc/views.rst)
        else if (seq_ready !== 1'b1 || code < 0) VOUT = not_a_number();
        else VOUT = VREFL + code * (VREFH - VREFL) / 256.0;
    end

endmodule
