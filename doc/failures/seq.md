# seq design failures

## Clock-gate latch with a reset of its own

The first clock gate cleared its latch directly from PD as well as through the synchroniser. Synthesis built that latch from a plain latch whose gate is a NAND of CLK and the inverse of PD. The stock flow's timing analysis inferred a clock-gating check on PD at that NAND, and its hold repair put about 25 ns of delay cells on the PD input to meet it. The async resets then came late enough that the slow corner missed setup by 0.45 ns (`bash flow/run.sh`: slack_slow_ns = -0.448, slack_fast_ns = 0.071). PD now reaches the latch only through the synchroniser, so the latch gate is CLK alone. The run with that change has no routing violation and a slack of 0.612 ns at the slow corner and 0.111 ns at the fast one. With PD high the gated clock stays low, because the synchroniser's output is held low and the latch passes it while CLK is low. seq_tb counts every edge of the gated clock while PD is high as a failure.

## Operating point of the wake bench with a high-transparent latch

Without a map, synthesis built the clock-gate latch from sg13g2_dlhq_1 (transparent while its gate is high) and an inverter on CLK. With that netlist the wake bench's operating point at PD high at tt failed in dynamic and true gmin stepping and in source stepping, and ngspice fell back to a transient one, which the wake bench reports as a failure (`signoff sim signoff/bonhold.toml wake --corner tt`). The sequencer alone converged, and so did the chain with the ungated sequencer (dynamic gmin stepping). scripts/seq_latch_map.v now puts the latch on sg13g2_dllrq_1 with its reset off, the cell that the stock flow's own latch map picks. The chain's operating point then converges by dynamic gmin stepping at tt and ff_hot. The operating point at PD high stays fragile while the plates, INN and N float in power-down (R15).
