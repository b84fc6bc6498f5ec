# r2r_dac design failures

## Leg switches balanced at typical

The first leg switches had Rn close to Rp at tt (MSB 20.5 and 21.8 ohm). The r2r_dc run on the schematic then gave abs(Rn - Rp) of 8.6 ohm at ss_cold and 16.2 ohm at ss_hot, with 0.43 and 0.59 LSB of INL from the switches alone. The NMOS on-resistance doubles from tt to ss_hot, because it has only VDD - 0.4 V of gate drive and loses mobility at 105 C, while the PMOS (0.8 V of gate drive, well on VREFH) rises by about 28 %. The NMOS is now set to 0.73 of the PMOS resistance at tt and both devices were widened (MSB Rp 13.6 ohm at tt), so the difference changes sign between tt and ss_hot. The worst difference is 3.8 ohm and the worst INL 0.21 LSB, both at ss_hot (r2r_dc, schematic).

## NMOS length of 0.2 um

After rebalancing the width at each length, a 0.2 um NMOS left 0.27 LSB of INL at ss_cold, where its threshold is 0.43 V against 0.39 V at 0.3 um. Lengths of 0.3, 0.5 and 1 um gave worst INL of 0.21, 0.20 and 0.23 LSB, and 0.3 um needs the least gate area, so it was kept (hand runs of r2r_dc on the schematic at the four corners).

| NMOS L (um) | finger W (um) | MSB gate area (um2) | worst abs(Rn - Rp) (ohm) | worst INL (LSB) |
|---|---|---|---|---|
| 0.2 | 1.56 | 40 | 4.0 | 0.27 |
| 0.3 | 1.74 | 67 | 3.7 | 0.21 |
| 0.5 | 2.36 | 151 | 3.6 | 0.20 |
| 1.0 | 3.82 | 489 | 4.8 | 0.23 |

## Drop across the low-order leg switches

Binary scaling gives the LSB leg a switch of 1.2 to 3 kOhm, which carries up to about 35 uA and drops 0.05 to 0.1 V, so its resistance depends on the code. This costs about 0.1 LSB of INL at every corner even with matched NMOS and PMOS, and is the reason the switches are sized for a 3.8 ohm MSB difference rather than the 7.5 ohm that the ladder equations alone would allow.

## Sampling-load stand-in too slow

The first r2r_delay bench loaded VLAD with a transmission gate of 16u/1u devices. Near 0.8 V only its PMOS conducts, at about 1 kOhm, and its gate capacitance adds to the 0.5 pF, so the bench showed a 3.2 ns time constant and 20.5 ns of settling at tt. The stand-in now uses 0.5 um gates (NMOS 16u, PMOS 24u), at most about 0.5 kOhm over 0.4 to 0.8 V at tt.

## Operating point with clkgen at ss_cold

With clkgen and r2r_dac on one PD net behind a single 100 ohm resistor, the operating point of r2r_delay failed at ss_cold (gmin and source stepping both failed, then "timestep too small"). Each cell alone converged. The bench now feeds the PD pin of clkgen through its own 100 ohm resistor from the same source, and converges at every corner.

## Code delay shorter than the early phase plus 0.5 ns

With 0.8 um gates in the margin inverters, the code delay exceeded the clkgen path to SAEB and SBEB by only 0.44 ns at ff_hot. The margin inverters now use 1.2 um gates, giving 0.58 ns at ff_hot and 1.02 ns at ss_hot (r2r_delay, schematic).

## Switch resistance read from a stale vector

When a leg device name did not match, r2r_dc printed rn_d7_ohm from the previous leg's current (3.4e10 ohm) instead of failing. The bench now clears the vectors before each leg, starts every resistance at -1, and quits with an error unless all sixteen lie between 0 and 10 kOhm.
