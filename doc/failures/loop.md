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

## Boost sources left floating on the extracted core

With ota and sdh_network extracted, the loop deck did not finish within signoff's 30 minutes at any corner. Its boost sources named the capacitor by the schematic path xv1.xcore.xsdh.xha.top. signoff rewrites such a path onto the flat extracted netlist (xha_top) only for a cell instantiated at the top level of the deck, and here sdh_network sat two subcircuits down. Each source therefore lay between two new nodes with no other connection, the matrix was singular, and every operating point of the servo went through gmin and source stepping to ngspice's transient fallback, which failed with timestep too small. The extracted run at tt had finished 9 of its 14 operating points when it was stopped after 29 minutes.

The deck now instantiates ota and sdh_network at its top level, so that one boost source (vboost) reaches xha.top on the schematic and xha_top on the extracted cell. Two copies remain, one in hold and one in unity gain, each with its own source resistors and gate drives (subcircuits loop_sources, hold_drive and unity_drive). The three hold levels run one after another on the hold copy. At each level a DC sweep of vx over 100 mV in 1 mV steps, whose points after the first converge from their neighbours, gives the vx that puts VOUT on the level, and an operating point confirms VOUT within 1 mV. The voltage and the current injection then run as two AC analyses on that operating point, with the other injection's magnitude altered to zero, and Tian's formula combines the plots ac1 and ac2. The loop is broken at the OTA output as before.

Every operating point of this bench failed its plain Newton attempt at every corner and converged only by gmin stepping. With itl1 = 1000 the failed attempt took about 4 s of the 6.8 s of one operating point on the extracted core at tt, so the deck sets noopiter. The AC sweep itself takes under a second.

| Run (loop, signoff sim -j 1) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| eight copies, schematic | 145 s | 150 s | 137 s | 124 s |
| eight copies, extracted | over 30 min, no value | over 30 min | over 30 min | over 30 min |
| two copies, schematic | 16 s | 18 s | 12 s | 17 s |
| two copies, extracted | 62 s | 58 s | 22 s | 27 s |

The two-copy deck gives the same margins on the schematic as the eight copies, to 0.001 deg:

| Corner | pm_hold_deg, schematic | pm_unity_deg, schematic | pm_hold_deg, extracted | pm_unity_deg, extracted | ugf_hold_mhz, extracted |
|---|---|---|---|---|---|
| tt | 64.98 | 51.41 | 65.95 | 50.04 | 138.9 |
| ss_cold | 62.98 | 53.20 | 63.50 | 51.28 | 136.9 |
| ss_hot | 65.84 | 61.32 | 66.26 | 59.23 | 91.4 |
| ff_hot | 65.40 | 51.67 | 66.66 | 50.54 | 123.4 |

Both rows are met at every corner on the extracted core (pm_hold at least 60 deg, worst 63.5 deg at ss_cold, pm_unity at least 45 deg, worst 50.0 deg at tt). The extracted hold loop crosses 0 dB 15 to 25 % lower than the schematic one, which gains it about 1 deg of margin, and its low-frequency gain is 59.7 dB against 63.5 dB at tt.

On the extracted core the hold loop gain has a shelf that the schematic lacks: at tt it falls from 60 dB at 10 kHz to about 50 dB near 200 kHz and stays there to about 1 MHz, with the phase 35 deg above the schematic's near 300 kHz. The cause is the 0.93 fF of wiring between OUT and INN inside the drawn ota (Cw26 of the extracted netlist). That capacitor feeds OUT back to INN without passing the injection point, and below about 1 MHz, where INN is held only by the bench's 10 MOhm path and the OTA gain is high, its Miller capacitance sets part of INN's impedance. With the capacitor removed from the extracted netlist the shelf is gone and pm_hold_deg reads 65.84 deg against 65.95 deg (loop at tt, plain ngspice on the run deck of the extracted run), so the margins at the crossing do not depend on it.
