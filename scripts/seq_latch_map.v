// the clock-gate latch, transparent while CLK is low, as the kit's low-transparent latch with its reset off,
// the cell that the stock flow's latch map picks too
module \$_DLATCH_N_ (input E, input D, output Q);
    sg13g2_dllrq_1 _TECHMAP_REPLACE_ (.D(D), .GATE_N(E), .RESET_B(1'b1), .Q(Q));
endmodule
