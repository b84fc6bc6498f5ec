# sdh_network design failures

## Transmission gates on the ladder plate

The first cut used plain transmission gates for the sample and hold switches, an NMOS of L = 0.35 um (the kit's threshold is lower there than at minimum length) beside a minimum-length PMOS of 1.5 times its width. Holding the hold loop under 500 ohm at ss_cold needed an NMOS of 48 um and a PMOS of 72 um, because both devices are nearly off between 0.55 and 0.65 V at 1.08 V and -20 C. The on-channel capacitance of such a gate (about 0.4 pF) loads the 3 kOhm ladder in sampling and VOUT in hold, and the sampling time constant came out at 3.0 ns at ss_cold (an AC version of sdh_static, schematic). All four ladder-plate switches were therefore replaced by bootstrapped NMOS switches (sdh_network_samp and sdh_network_hold), which give about 1.8 kOhm um over the whole range at ss_cold instead of about 14 kOhm um for the gate. The cell ports did not change.

## Bootstrapped switches have no DC on-state

The boosted gate is held only by the charge on XCB. In a DC operating point with ON high, G settles near VDD - |Vtp| and the switch is nearly off. sdh_static therefore ramps the levels slowly in a transient instead of using a DC sweep, and every bench that needs a switch closed must reach that state in a transient.

## Bottom plate lagging the input

With a 2 um XMB the bottom of XCB reached the plate voltage late, so the hold switch reached 0.6 V of overdrive about 0.15 ns later at ss_hot, and clkgen_timing (schematic) showed edge_to_hold_ns above 1.7 ns. XMB was raised to 4 um. The larger G node lowered the boost a little, and the ss_cold hold loop rose from 384 to 427 ohm (sdh_static, schematic), still within 500 ohm.

## Hold switches back to transmission gates

The loop bench measures the hold margin around a DC operating point, where a bootstrapped hold switch is nearly off. XHA and XHB were therefore replaced by plain transmission gates (XHAN with XHAP, XHBN with XHBP), and sdh_network_hold was removed. The sampling switches stay bootstrapped. A sweep of resistance against capacitance over the kit's lengths gave the least capacitance with an NMOS of L = 0.35 um beside a PMOS of L = 0.15 um.

The first gate of this kind had an NMOS of 32 um in 4 um fingers and a PMOS of 66 um, and the hold loop came out at 572 ohm at ss_cold (sdh_static, schematic). Narrow NMOS fingers have a markedly higher threshold in this kit, about 1.6 times the resistance per um of a 10 um finger at 0.6 V and ss_cold. The NMOS now has three 10 um fingers. PMOS fingers wider than 10 um behave far worse in the models, so the PMOS has seven fingers of 10 um. With 30 um and 70 um the hold loop is 492 ohm at ss_cold, 351 ohm at ss_hot, 226 ohm at tt and 168 ohm at ff_hot (sdh_static, schematic).

A closed gate with an open one in the other branch puts about 0.26 to 0.35 pF on VOUT over 0.4 to 0.8 V, against about 25 fF for the two bootstrapped switches (an AC analysis of the gate devices alone, schematic). A wider XMIA would let the gate shrink, but by a hand estimate from the device sweeps it adds about as much capacitance on INN as it takes off VOUT, and the lower feedback factor cancels the gain. XMIA stays at 40 um.

The open gate of the sampling branch adds about 80 fF to the plate, and the sampling time constant rose from 1.89 to 2.05 ns at ss_cold and 2.04 ns at ss_hot (sdh_static, schematic), above the 2 ns limit. This is still open. By the device sweeps, neither a 56 um XMIA with a smaller gate nor another finger layout wins back more than about 30 ps.

## Hold switches bootstrapped again

The transmission gates were a concession to the loop bench, and they cost the circuit more than the bench gained. They loaded VOUT with about 0.3 pF and the ladder plate with about 80 fF, and their gate charge kicked VOUT, INN and the plates at every edge. XHA and XHB are now bootstrapped NMOS switches (sdh_network_hold), with IN on the plate so that the bootstrap kick lands on the plate. The loop bench stands for the charge of the bootstrap capacitor by a bench-only source (doc/failures/loop.md).

The main device has the 10 um of the sampling switch, with its shared middle diffusion on the plate. With a 32 um XMIA the hold loop is 465 ohm at ss_cold and 429 ohm at ss_hot (sdh_static, schematic). XMT and XMK are larger than in the sampling switch because the closing of the hold sets edge_to_hold (doc/failures/clkgen.md). The larger G node lowers the boost to about 0.76 of the supply at ss_cold.

## Sampling time constant against the ladder's own resistance

sdh_static drove the plate from a fixed 3 kOhm resistor. With the ladder's rppd units (two strings of two units, the ladder's 2R beside 2R) the time constant follows the corner, and with 0.45 pF sampling capacitors and bootstrapped hold switches it came out at 2.10 ns at ss_cold and 2.14 ns at ss_hot (sdh_static, schematic). The sampling capacitors are now four 0.1 pF units, the same unit as Cx and Cy, which gives 1.92 ns at ss_cold and 1.95 ns at ss_hot.

## Operating point of sdh_static

With every switch open at t = 0 the plates, the amplifier plates and N had no DC path, and the operating point was found only by the transient fallback. The deck now starts with both sampling branches closed, which ties every one of these nodes, and opens them at 0.5 ns. The first closing of branch A moved from 2 ns to 15 ns, so each bootstrap capacitor is charged from the rail before its switch closes again. The measurement windows start at 20 ns and did not move.

## Kick of the INN switches in the gap

In the non-overlap gap VOUT is held only by Cx in series with Cy, about 67 fF, so charge put on INN there moves VOUT by a large step. The opening of XMIA raised INN by about 70 mV and VOUT fell by about 60 mV before the new hold closed (midscale at tt, schematic, inner nodes saved). XDA and XDB are PMOS dummies on INN driven by HA and HB, so each turns on as its INN switch turns off. At 16 um they took the glitch from 78 to 28 mV at tt. At 24 um the glitch was 20.7 mV at tt, 30 mV at ff_hot and 35 mV at ss_cold, where the dummy overcompensates. 20 um is kept. Dummies on the amplifier plates as well shifted the held level by 47 mV and took the glitch only to 21 mV, so they were dropped.

## Held-level offset over the corners

The balance of XMEA against XMIA was set on the held level. With 16 um dummies the offset was 7.6 mV at tt, 5.0 mV at ss_cold and 10.9 mV at ff_hot with a 28 um XMEA, and -1.2, -2.3 and +0.6 mV with 36 um (midscale, schematic, no mismatch). The dummy width does not move it. The spread of about 2.8 mV between ss_cold and ff_hot does not come from the OTA, whose input offset moves by only 0.6 mV in the other direction (ota_gain), but from how the opening charge of XMEA divides between VCM and the plate, which depends on the edge rate. One width cannot hold all four corners within 1 mV, so XMEA is set between ss_cold and ff_hot. With 35 um and 20 um dummies the held-level offset is:

| corner | offset_mv | glitch_mv |
|---|---|---|
| tt | -0.15 | 18.2 |
| ss_cold | -1.42 | 22.0 |
| ss_hot | +1.10 | 12.5 |
| ff_hot | +1.75 | 37.1 |

The 1 mV aim for the nominal offset is missed at three corners and the 10 mV glitch row at tt. Both wait on a balance that tracks the corners, for example a VCM switch whose opening edge is shaped so that its charge divides the same way at every corner.

The switch figures of the repaired network (sdh_static, schematic) are:

| corner | ron_hold_max_ohm | tau_samp_ns | ron_ug_ohm | boost_hold_min_v |
|---|---|---|---|---|
| tt | 306 | 1.56 | 208 | 0.889 |
| ss_cold | 465 | 1.90 | 275 | 0.816 |
| ss_hot | 429 | 1.93 | 253 | 0.818 |
| ff_hot | 243 | 1.30 | 150 | 0.922 |

## Memory through capacitance between INN and VOUT

On the extracted core each held level kept about 1.5 % of the previous one (chain_step at tt, extracted: code 255 held 8.0 mV low after code 0 and 1.4 mV low after code 255), and memory_lsb read 3.9 to 4.8 LSB at the four corners against 0.31 LSB on the schematic. A capacitance between INN and VOUT sits beside the flip-around capacitor and is never reset, so the held level keeps C/(0.4 pF) of the previous level. The extracted netlists held 3.76 fF between INN and VOUT in sdh_network, 2.8 fF of it between the interleaved source and drain strips of the 24 um unity-gain PMOS, and 0.93 fF in ota. On the schematic the residual memory has the other sign (about 0.07 % of the step, from the finite gain), so up to about 1 fF can be tolerated.

The unity-gain switch is now a T: two 40 um PMOS in series (XMUP1, XMUP2) with their middle node U parked at VCM by XMUS while unity gain is off, so the drain-source capacitance of each half ends on a quiet node. The 4 um NMOS beside it is gone, because at VCM it conducted little. sw_unity_ron is 329 ohm at ss_cold (sdh_static, schematic), against 275 ohm for the single PMOS and the limit of 400 ohm. The routing of INN and VOUT in both drawn cells is part of the same repair (doc/failures/layout.md).

## Glitch at a constant code

midscale at tt (schematic, no mismatch sample, inner nodes saved in a copy of the deck) gives glitch_mv = 16.1 mV. The deviation of VOUT from its held level has five parts of similar size at each edge:

| time after the CLK edge | VOUT | cause |
|---|---|---|
| 0.45 ns | +17 mV, 0.1 ns wide | the ending INN switch (XMIB) turns off while the ending hold switch still conducts, so its gate kick on the amplifier plate passes through the capacitor to VOUT |
| 0.5 to 0.9 ns | -12 mV | the net charge left on INN by the ending INN switch and its dummy, held by Cx in series with Cy |
| 1.0 ns | +10 mV | the new INN switch closes onto an amplifier plate that the opening sampling switch has pulled about 0.2 V below VCM |
| 1.2 ns | -15 mV | the new hold switch closes onto a ladder plate about 0.25 V below VOUT |
| 2.1 ns | +11 mV | the recovery of the loop |

The plate pairs float between their switches and are pulled by 0.3 V as a pair by the opening bootstrapped switches, and the charge to bring them back comes from INN and VOUT when the new hold closes. Each variant below was run on a patched copy of the same netlist (midscale at tt, schematic, no mismatch):

| variant | glitch_mv | offset_mv | result |
|---|---|---|---|
| present circuit | 16.1 | 0.00 | |
| INN switch closing 0.3 ns after the hold switch (two inverters on the closing edge of HAB and HBB) | 22.1 | -0.10 | worse, the INN dummy and its switch no longer move together |
| Cx and Cy doubled | 17.5 | -0.31 | the loop recovery halves, the spikes stay |
| INN switches and their dummies halved (16 um, 10 um) | 16.7 | -19.9 | the first spike halves, hold resistance and balance lost |
| INN dummies split, 10 um on INN and 10 um on the amplifier plate | 36.5 | -31.0 | the plate dummy's channel follows the floating plate |
| as above, with 5 um NMOS dummies on the ladder plates | 32.6 | -31.2 | |
| INN dummies removed | 82.6 | 0.29 | the dummies carry most of the repair |
| 5 um NMOS dummies on the ladder plates, driven by SAB and SBB | 15.7 | -0.21 | the part at 1.2 ns falls to -12 mV |
| 10 um NMOS dummies on the ladder plates | 15.2 | -0.36 | -9 mV at 1.2 ns, the first spike stays at +16 mV |
| slower opening edge of HAB and HBB (pull-up of XHAB and XHBB 4 um in place of 10 um) | 22.8 | -0.05 | the first spike falls to +14 mV, but the INN switch now lags its dummy and the gap part grows to -18 mV |
| as above, 2 um | 32.8 | 0.25 | |
| faster fall of the hold switch's boosted gate (XMD1 and XMD2 of sdh_network_hold 6 um in place of 2 um) | 16.6 | -0.41 | the first spike falls to +13 mV and the gap part to -8 mV, but the larger devices load the boosted gate and the new hold closes later |
| as above, 12 um | 27.6 | -1.14 | |

The glitch row (10 mV) is missed, and the ladder-plate dummies are not kept because the first spike sets the figure. Every part comes from the gate charge of the large PMOS switches on the amplifier plate (XMEA 35 um, XMIA 32 um) and of the bootstrapped switches on the floating plates. A bootstrapped NMOS INN switch of about a third of the width, or a ladder-plate precharge before the hold closes, are the candidates left.

On the drawn cell the hold switch's bootstrap capacitor decides between the glitch and the hold loop. With it back at 10 um on the final drawing, midscale at tt (extracted, no mismatch) gives 19.0 mV, against 25.3 mV with 12 um, but sdh_static gives 532 ohm at ss_cold (extracted), over the 500 ohm of sw_hold_ron. 12 um is kept, so sw_hold_ron is met and the glitch stays missed.
