# seq design failures

## Clock-gate latch with a reset of its own

The first clock gate cleared its latch directly from PD as well as through the synchroniser. Synthesis built that latch from a plain latch whose gate is a NAND of CLK and the inverse of PD. The stock flow's timing analysis inferred a clock-gating check on PD at that NAND, and its hold repair put about 25 ns of delay cells on the PD input to meet it. The async resets then came late enough that the slow corner missed setup by 0.45 ns (`bash flow/run.sh`: slack_slow_ns = -0.448, slack_fast_ns = 0.071). PD now reaches the latch only through the synchroniser, so the latch gate is CLK alone. The run with that change has no routing violation and a slack of 0.612 ns at the slow corner and 0.111 ns at the fast one. With PD high the gated clock stays low, because the synchroniser's output is held low and the latch passes it while CLK is low. seq_tb counts every edge of the gated clock while PD is high as a failure.

## Operating point of the wake bench with a high-transparent latch

Without a map, synthesis built the clock-gate latch from sg13g2_dlhq_1 (transparent while its gate is high) and an inverter on CLK. With that netlist the wake bench's operating point at PD high at tt failed in dynamic and true gmin stepping and in source stepping, and ngspice fell back to a transient one, which the wake bench reports as a failure (`signoff sim signoff/bonhold.toml wake --corner tt`). The sequencer alone converged, and so did the chain with the ungated sequencer (dynamic gmin stepping). scripts/seq_latch_map.v now puts the latch on sg13g2_dllrq_1 with its reset off, the cell that the stock flow's own latch map picks. The chain's operating point then converges by dynamic gmin stepping at tt and ff_hot. The sequencer is now the stock flow's routed block, whose own latch map picks the same cell, and the project's synthesis script and latch map are gone. The operating point at PD high stays fragile while the plates, INN and N float in power-down (R15).

## VOUT left its span between the release and READY

With UG low in power-down, the buffer ran its phases on a restarting bias for the two to three CLK periods before UG rose, and VOUT swung from 0.21 to 0.96 V over the four corners before READY (the wake bench of the clean-clone run of 53e15c4). PD now sets UG, so the buffer passes from its parked unity gain straight into the counted one. That alone left a dip to 0.312 V at tt in the first 25 ns after the release (wake, `signoff sim` at tt, ota and sdh_network extracted), because the OTA's tail current restarts before its PMOS bias VBP. F2 then falls to VSS, and MP4, whose gate GP the booster's idle mirror holds at VSS, drains VOUT into it until VBP is up.

Two repairs inside the OTA were tried in scratch copies of the wake deck on the extracted OTA and dropped:

| Attempt | Lowest VOUT, first and second wake | Why it was dropped |
|---|---|---|
| PMOS from GP to VDD in power-down, so that MP4 stays off until the booster runs | 0.376 and 0.355 V at tt, 0.371 and 0.326 V at ff_hot | After a short power-down (290 ns in the bench) the tail and F2 are still charged from the run, and their fall at the restart couples into INN through the input pair |
| The same with an NMOS from the tail to VSS in power-down | 0.376 and 0.373 V at ff_hot | 104 uA in power-down at ff_hot, from VDD through the GP switch, the booster's pair and its mirror |

The fix is outside the OTA. The sequencer's output CLAMP, the inverse of the synchroniser's second stage, drives the VOUT clamp XMPD of sdh_network in place of PD. VOUT therefore stays on VREFL until the release has passed two CLK edges, 50 to 100 ns after it, by which time the bias is up, and then rises to VCM in unity gain. With this, wake gives the lowest VOUT before READY as 0.389 V at tt, 0.398 V at ss_cold, 0.382 V at ss_hot and 0.362 V at ff_hot, and the highest as 0.822 to 0.845 V, with wake_us and ipd_ua unchanged (0.753 to 0.758 us, 6.28 uA at ff_hot). These figures come from `signoff sim signoff/bonhold.toml wake` at the four corners with ota and sdh_network extracted and r2r_dac and clkgen on their schematics.

## The stock flow under a parallel make

Cause: .ci/run builds the layouts with `make -j4 layout`, which now runs the stock flow before the macro's layout. The flow's make took the jobserver from the make above it and stopped at its floorplan ("No rule to make target .../2_1_floorplan.sdc", .ci/run on a clean clone of commit 5fdc972), although `bash flow/run.sh` alone and `make all` had passed.

Fix: flow/run.sh clears MAKEFLAGS, MFLAGS and MAKELEVEL before it starts the flow. `make -j4` of the flow's DEF on a clean clone then passed, and its DEF equals the one that `make all` wrote, byte for byte.
