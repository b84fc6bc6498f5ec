# Chain failures

## Offset from the amplifier-plate switches

The first whole-chain run (chain_seq at tt, schematic, bootstrapped hold switches) held every code 13 mV high, the same in both branches, while the OTA alone had 0.4 mV of input offset (ota_gain). The error was charge from the switches on the amplifier plate: the VCM switch releases channel charge onto XA when it opens, and the INN switch draws channel charge from XA when it closes. With unequal devices (VCM switch 32u, INN switch 40u) the two did not cancel. With plain hold gates the midscale bench gave +3.8 mV at 32u and -3.7 mV at 40u, so XMEA and XMEB were set to 36u, which gives 0.01 mV (midscale at tt, schematic). The copy of the VCM switch gate in the ladder's code delay was resized with it.

## Held level depends on the previous code

With plain hold gates, chain_seq at tt (schematic) holds rising steps 3 to 5.6 mV high and falling steps 0.2 to 2 mV high, while the bootstrapped hold switches had given a flat 13 mV on every code. Saved inner nodes show why: the large hold gate of the ending branch (70u PMOS, 30u NMOS) opens at the same time as the VCM switch of the ending sample, and its channel charge kicks VOUT, INN, the ladder plate and VLAD by 20 to 90 mV while the amplifier plate is being isolated. The plate then leaves the sample slightly off VCM, by an amount that depends on the levels before and after the edge. The function rows are met (5.6 mV at tt, 8.2 mV at ff_hot), so this cut keeps the gates. The fix is to open the VCM switch before the other switches of the ending phase move, or to return to bootstrapped hold switches once the loop bench can measure them.

## Held level after the edge-order and hold-switch repair

The VCM switch of the ending sample now opens before every other drive of its edge (clkgen_timing, vcm_lead_ns), the hold switches are bootstrapped, and dummies on INN cancel the kick of the INN switches in the gap (doc/failures/sdh_network.md). The figures below are from the schematic with no mismatch sample. The first cut is the transmission-gate version, run with the same measurement.

| figure | first cut, tt | repaired, tt | repaired, worst corner |
|---|---|---|---|
| midscale glitch_mv | 64.5 | 18.2 | 37.1 at ff_hot |
| midscale offset_mv (held level) | 3.06 | -0.15 | +1.75 at ff_hot |
| chain_step memory_lsb | 3.81 | 0.30 | 0.36 at ss_hot |
| chain_step level_err_mv | 6.42 | 0.31 | 2.0 at ff_hot |
| chain_step settle_lsb | 0.126 | 0.106 | 0.418 at ss_hot |
| chain_seq held_err_mv | 5.57 | 0.38 | (tt only) |

The remaining glitch follows the closing of the new hold. The sampling switch of the ending branch drags its floating plate pair down by about 0.2 V as it opens, and the closing INN switch drags it by as much again, so the OTA must slew the plate back to VOUT through the hold switch. The held level is flat from about 8 ns after each edge at every corner.

## First run with the extracted core

The first `signoff run signoff/bonhold.toml` with both drawn cells extracted (work tree, after the merge) met settle at every corner (0.48 LSB at ss_hot) but missed these figures, each listed in signoff/pending:

| Figure | Extracted | Schematic | Cause | State |
|---|---|---|---|---|
| memory_lsb, chain_step | 3.9 to 4.8 LSB | 3.8 LSB before the repair, tt | not found; the held level loses about 1.2 % of the step toward the previous code | open |
| glitch_mv, midscale, 30 samples at tt | 21.8 to 25.2 mV | 17 to 18 mV | kick of the INN and hold switches in the gap | open |
| clkgen_timing gap_ns at ff_hot, edge_to_hold_ns at ss_hot | 0.18 ns, 1.80 ns | 0.30 ns, 1.66 ns | the drawn switch gates load the drivers more than the estimated wire loads did | open, the drivers are to be resized |
| loop, pm_hold and pm_unity | no value | 71 to 74 deg, 53 to 60 deg | the eight copies of the extracted core made the deck run past signoff's 30 minutes | open, the deck must take fewer copies |
| wake at tt | no value | met | the operating point at PD high fell back to a transient one, because the plates, INN and N float in power-down (R15) | open |
| ota_ac restart_ns | no value | met | the deck probes an inner device by its schematic name, which the extracted netlist does not keep | open |

## States after the repairs

The second sign-off run on the merged tree (`signoff run signoff/bonhold.toml`, work tree, extracted ota and sdh_network) settled the rows of the table above as follows.

| Figure | Extracted, second run | Fix | State |
|---|---|---|---|
| memory_lsb, chain_step | 0.65 to 0.81 LSB | the cause is capacitance that is never reset, between INN and VOUT and between each amplifier plate and the other branch's ladder plate; unity-gain T switch and a redrawn array (doc/failures/layout.md) | open |
| glitch_mv, midscale, 30 samples at tt | 27.6 to 31.8 mV | none found, variants in doc/failures/sdh_network.md; the 12 um hold bootstrap capacitor adds about 6 mV | open |
| clkgen_timing gap_ns, edge_to_hold_ns | 0.321 ns at ff_hot, 1.62 ns at ss_hot | drivers sized for the drawn load (doc/failures/clkgen.md) | met |
| loop, pm_hold and pm_unity | 63.5 deg at ss_cold, 49.8 deg at tt | two copies with the cells at the deck's top level (doc/failures/loop.md) | met |
| wake | 0.753 us at every corner | the operating point converges without the fallback; at ss_hot two equal times in the written waveform stopped the measurement, so the chain benches now write ten digits | met |
| ota_ac restart_ns | 57 to 64 ns | the inner-device probe was removed (doc/failures/ota.md) | met |
