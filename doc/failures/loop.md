# Loop bench failures

## A 1 TOhm operating-point path

The loop bench first set its operating point through 1 TOhm resistors. The gates of the 40u INN switches leak about 0.2 nA at tt, so INN could not be held and every copy sat with VOUT near the rail (op_vout_mv of 759). The resistors are now 10 MOhm. Their pole is near 20 kHz, four decades below the crossing, and the servo on vx still brings VOUT within 1 mV of each level.

## Copies sharing bench nets

The eight copies of the loop (voltage and current injection at three hold levels and in unity gain) first shared the 100 ohm gate drives and the 2 ohm VCM source. The current injected in one copy then reached the others, which moved the crossing. Every copy now has its own source impedances, and only ideal sources, which are AC grounds, are shared.

## Bootstrapped hold switches

A bootstrapped switch holds its boosted gate only on the charge of its capacitor, so in the static hold of the loop bench it was nearly off and the AC analysis measured an open loop. The VOUT-side hold switches are now plain transmission gates. The sampling switches on the ladder side stay bootstrapped, since they are outside the hold loop.

## Bootstrap charge stood for by a source

The hold switches are bootstrapped again, because the transmission gates that the bench could measure loaded VOUT with about 0.3 pF and kicked it at every edge. In each holding copy the loop deck puts a DC source across the bootstrap capacitor of XHA, at 0.70 of the supply, the lowest boost over the corners (boost_hold_min_v of sdh_static, ff_hot, schematic). The source reaches the capacitor through its flattened node names (for example xv1.xcore.xsdh.xha.top), because signoff places the cells ahead of the deck and ngspice keeps the first definition of a subcircuit, so a bench copy of the switch would be ignored. The case tests/cases/loop_no_dc_path.sp keeps these sources and lacks only the DC path, and still fails its operating-point check.

With the bootstrapped hold switches the loop bench gives (schematic):

| corner | pm_hold_deg | pm_unity_deg | chain_step overshoot_pct |
|---|---|---|---|
| tt | 73.0 | 59.1 | 1.24 |
| ss_cold | 71.2 | 59.9 | 1.83 |
| ss_hot | 74.0 | 67.4 | 1.08 |
| ff_hot | 74.2 | 60.0 | 1.42 |

The overshoot of the mid-range step stays far below the 9 % of a 60 degree loop at every corner, so the source across the bootstrap capacitor does not hide a low margin.
