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

## Drawn cell

layout/r2r_dac.py draws the cell from cells/r2r_dac.spice with the kit's PCells. The 25 rppd units and two dummies stand in one row, with XS6 at the centre, the MSB's two units on either side of it and leg 6 outside those, so that the MSB's 2R and the 2R that the rest of the ladder presents at VLAD share one centroid. The leg switches stand below the row in rows of at most 64 fingers, NMOS left and PMOS right of a channel that carries one Metal4 column for each drain (L) and gate (S) net, MSB nearest the resistors. Each source bar rises to a TopMetal2 plane over its half of the block, VREFL on the left and VREFH on the right, with the pins on the planes' outer edges. The drivers and the early-path copies stand in four tiers of two bits below the switches. The failures below were found by `signoff run signoff/bonhold_core.toml --only drc,lvs` on the drawn cell.

## No free column for the joins of the driver tiers

Cause: the nmos and pmos rows of a tier were placed independently, so their pads fell at different x and left no gap of 1.5 um between stubs for a Metal4 join between the bands (the script stopped at xearly1.N4).

Fix: the nmos and pmos of one instance share a column, and devices stand 1.05 um apart, so a join fits between every two columns.

## Gate strap of a single finger

Cause: the gate strap of a switch was as wide as its fingers, so on the single-finger PMOS (0.13 um) the contacts and vias lay outside the poly and the Metal1 was too narrow (Cnt.g, M1.a, M1.d). The switch gates of legs 0 and T were left unconnected (lvs).

Fix: the strap is at least 1 um long, centred on the fingers, and every drain bar at least 0.6 um.

## Reference planes over 30 um wide

Cause: one TopMetal2 plane over each half of the switch block was wider than 30 um in both directions (Slt.c.TM2), and the TopMetal1 pads of the PMOS source landings stood 0.5 um from those of the well ties below them (TM1.b, 1.64 um).

Fix: each plane is a comb whose teeth hold three rows, with 3 um slits between rows, clear of the landings. TopMetal1 runs as one stripe along each row's landings, over the well tie as well on the VREFH side. The route from each pin across the narrowest tooth to the farthest landing is 0.064 ohm (VREFH) and 0.068 ohm (VREFL) at the kit's typical 0.011 ohm per square.

## Smaller DRC failures

Vias of a 1 um drain pad at a 0.75 um column pitch broke M4.b, and the columns are now placed by their pad width. The via onto a capacitor's top-plate column was wider than the column and left a 0.05 um notch under the island (M5.b), so the column is as wide as the via. Gate-strap vias whose two edges were snapped apart were 0.185 um wide (V1.a), and are now snapped before their size is added.

## Switch resistance without device names

Cause: the extracted netlist renumbers the devices, so r2r_dc could no longer read each switch's current by name.

Fix: r2r_dc reads the currents of the reference sources. At code 2^k only leg k is on VREFH, so VREFH's current is leg k's. At code 255 - 2^k VREFL carries leg k and the termination leg, and the termination's share is its resistors' voltage over their resistance, found at code 255, where it is the only leg on VREFL. On the schematic at tt (`signoff sim signoff/bonhold.toml r2r_dc --corner tt`) the MSB gives 7.37 ohm for the NMOS and 11.87 ohm for the PMOS, the 11.9 ohm and the 0.62 ratio that the device currents gave when the switches were sized. The extracted cell (the same command with r2r_dac's layout key) gives the same figures to five digits, and the same INL, 0.185 LSB.

## r2r_dc on the extracted cell

Magic extracts each finger as a device of its own, so the drawn cell has about 990 devices against about 300 in the schematic, and r2r_dc at tt took 781 CPU s against 80 s on the schematic, both in Gray order (user time of `signoff sim` runs while other simulations shared the machine). A transient of the same 256 codes (one code each 16 ns, read 8 ns after its edge) was slower still: it was stopped after 930 CPU s at tt. The DC sweep in Gray order was kept.
