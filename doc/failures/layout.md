# Layout failures

The drawn sdh_network is one gdstk script (layout/sdh_network.py) on the kit's PCells. The twelve 0.1 pF units of the two branches sit in one array, rows ABBA over ABBA, inside a ring of shorted dummy units whose plates meet on a Metal5 band tied to the substrate at its corners. Each unit reaches a channel of its own branch between the columns, top plate on TopMetal2 and bottom plate on Metal4, with branch A's channels joined above the array and branch B's below it. Each channel ends at the last unit that uses it. Cx and the two Cy units stand in a column on the amplifier side. The switches of branch A are drawn above the array, and branch B is the same cell mirrored below it. The ground switches of N, the power-down clamp and the unity-gain T stand right of a vertical spine on the amplifier side, where INN, VCM and VOUT are labelled.

The failures below were found by `signoff run` (drc and lvs) on the drawn cell and by sdh_static on the netlist that `signoff extract` writes.

## TopMetal1 too close to the other branch's top plates

Cause: a channel's TopMetal1 wire passes the top plates of units that belong to the other branch. With 4.0 um between columns the space was 1.55 um, under the 1.64 um of TM1.b, and the 8.165 um unit has its TopMetal1 only 0.3 um inside the MIM edge, where the 8.66 um unit has it 0.55 um inside.

Fix: 4.8 um between columns, which leaves 1.7 um for the 8.165 um unit.

## Shorts where pmos and nmos wires cross the track band

Cause: every terminal reaches its track by a straight vertical wire, Metal3 from the nmos row and Metal4 from the pmos row, but a Metal4 wire's via onto a Metal2 track has a Metal3 pad. Where an nmos wire passed that pad, two nets were shorted (lvs: SA to VDD, VCM to VOUT and VDD), or two vias stood too close (V2.b, M3.b).

Fix: the nmos row reaches only the lower tracks and the pmos wells only the upper ones. A net of both rows has one track in each, joined on Metal4 in a gap left free in the nmos row, or beyond the devices for the global nets. A pmos device is also moved right until no nmos wire passes its vias.

## Link crossing a via on the spine

Cause: the Metal3 wire from the Cy plates to the VOUT spine wire crossed the VDD spine wire at the height of a shared-switch track, where the via onto that track has a Metal3 pad (lvs: VOUT shorted to VDD).

Fix: the Cx and Cy links run at heights that no track of the shared switches uses.

## Buried layer of the well ties

Cause: the kit's ntap1 draws nBuLay 0.24 um around its Activ, so two wells 1.6 um apart put their buried layers 1.22 um apart, under the 1.5 um of NBL.b. A well tie's via beside the first device's source via also broke V2.b.

Fix: 2.6 um between wells, and the first device 1.5 um from the well's edge.

## Bootstrap charge lost to wiring

Cause: the boosted gate G and the capacitor's top plate TOP share the charge of XCB, so every femtofarad of wiring on them from a node that does not follow them lowers the boost. In the first drawing, with long tracks and the nmos gates facing away from them, G carried 34 fF, and sdh_static (extracted, ss_cold) gave a hold loop of 1267 ohm with a boost of 0.66 to 0.70 V, against 365 ohm and 0.87 V on the schematic of the circuit at that time, whose hold switch had a smaller XMT.

Fix: the nmos rows are flipped so that their gates face the tracks, local tracks are only as long as their vias, G and TOP lie next to their own devices with only nets that follow them as neighbours, and the global tracks end where they are last used. The three joins through the track band stand apart, G's first, and G's track has an empty track beside it. G now carries about 12 fF and TOP about 14 fF, of which the capacitance between the two and from TOP to BOT costs no charge. About 1.4 fF of TOP's capacitance to the substrate belongs to the MIM itself (a 10 um unit extracted alone).

With the first 10 um XCB, sdh_static (extracted, ss_cold) gave a hold loop of 530 ohm with a boost of 0.78 to 0.81 V, over the 500 ohm of sw_hold_ron, against 459 ohm on the schematic. The wiring left on G and TOP is about 10 fF that does not follow them, most of it to the substrate. The hold switch's XCB is now 12 um by 12 um, and sdh_static on the extracted netlist gives:

| Corner | Hold loop, extracted | Boost of the hold switch | tau_samp, extracted |
|---|---|---|---|
| ss_cold | 413 ohm | 0.86 to 0.87 V | 2.06 ns |
| ss_hot | 392 ohm | 0.86 to 0.88 V | 2.09 ns |
| tt | 284 ohm | 0.94 to 0.96 V | 1.70 ns |
| ff_hot | 228 ohm | 0.99 to 1.03 V | 1.42 ns |

A 14 um XCB with a 16 um XMS in the sampling switch took its resistance from 187 to 101 ohm but tau_samp only from 2.096 to 2.089 ns (sdh_static, extracted, ss_hot), and it raised the glitch (see below), so the sampling switch keeps its 10 um XMS and 10 um XCB.

## Coupling from INN to VOUT

Cause: a capacitance between INN and VOUT lies across the flip-around capacitor and is never reset, so each held level keeps C/(0.4 pF) of the previous one. The first drawing had the INN and VOUT spine wires side by side (21.5 fF). With those apart, 3.76 fF remained in sdh_network, 2.8 fF of it between the interleaved source and drain strips of the unity-gain PMOS, and 0.93 fF in ota, where the INN and OUT tracks were neighbours. chain_step (tt, extracted) gave a memory of 3.9 to 4.8 LSB.

Fix: the unity-gain switch is a T (XMUP1, XMUP2, with U parked at VCM by XMUS), drawn VOUT, U, U, INN from the left, so that U stands between INN and VOUT. The spine runs INN, VCM, SA, SB, VSS, N, VDD, VOUT. Every track of the shared switches starts at its spine wire or ends at its label, and INN is the track next to the pmos row, with UGS, UGSB and VCM between it and VOUT. In each branch the VOUT track lies between empty tracks and VSS and VDD, and INN between XA and VCM. In ota the INN and OUT tracks are exchanged with IBIAS and VDD, and the script stops if either one has a track beside it that is not quiet. The gate straps of every device are contacted only at their centre, which took HAB to INN from 0.60 to 0.45 fF.

| Extracted capacitance | Before | After |
|---|---|---|
| INN to VOUT, sdh_network | 3.76 fF | 0.29 fF |
| XA (XB) to VOUT, sdh_network | 0.06 fF | 0.06 fF |
| INN to OUT, ota | 0.93 fF | 0.001 fF |
| INN to U, U to VOUT | | 5.0 fF each, U held at VCM |

## Amplifier plate against the other branch's ladder plate

Cause: a capacitance between XA and LB (or XB and LA) is also never reset. LB moves from the held level before branch A samples to the next code's ladder level while A holds, so A's held level carries C/(0.4 pF) of that difference. With 1.02 and 0.96 fF in the extracted array of an intermediate drawing, chain_step (tt, extracted, no mismatch) gave a memory of 1.54 LSB, and 0.28 LSB with only these two capacitances taken out of the same netlist. In the array each channel passes units of the other branch, and the TopMetal1 channel wire of the amplifier plate faced their Metal5 bottom plates.

Fix: the amplifier plates leave each unit on TopMetal2 over the unit itself and run on TopMetal2 in the channel, the channels are 6.4 um wide, and each channel ends at its last unit, so that branch A's outer channels no longer pass the lower row. Grounded Metal5 strips between a channel and the other branch's plates took only 0.04 fF more and added 2.4 fF to the ladder plate, so they were not kept. XA to LB is now 0.40 fF and XB to LA 0.40 fF, of which about 0.18 fF lies between the rows, where every column has plates of both branches face to face. chain_step (tt, extracted, no mismatch) now gives a memory of 0.79 LSB, still over 0.5 LSB, with a settle error of 0.09 LSB, a level error of 2.1 mV and a step overshoot of 4.3 %.

## Drive coupling onto VOUT and INN

Cause: in the non-overlap gaps VOUT is held only by Cx in series with Cy, so a drive coupled to INN or VOUT moves VOUT at each edge. The first drawing had 7.73 fF from SB, 3.83 fF from SA and 3.61 fF from UGS to VOUT, where the SA and SB spine wires and shared tracks lay beside VOUT's.

Fix: the new spine and track order above. The capacitances of the drives, extracted, are:

| Drive | to VOUT, before | to VOUT, after | to INN, before | to INN, after |
|---|---|---|---|---|
| SA, SB | 3.83, 7.73 fF | 0.16, 0.18 fF | 0.67, 0.66 fF | 0.13, 0.12 fF |
| HA, HB | 0.002 fF | 0.08 fF | 1.01 fF | 0.90 fF |
| HAB, HBB | 0.05 fF | 0.07 fF | 0.60 fF | 0.45 fF |
| UGS | 3.61 fF | 0.00 fF | 0.24 fF | 0.00 fF |
| UGSB | 0.37 fF | 0.63 fF | 3.60 fF | 0.53 fF |
| PD | 0.48 fF | 0.65 fF | 0.03 fF | 0.00 fF |

HA to INN lies inside the dummy XDA, whose source and drain are both INN, and is part of its purpose. UGS, UGSB and PD do not move while the buffer runs. midscale (tt, extracted, no mismatch) gives a glitch of 25.3 mV, against 23.5 mV with the first drawing. The 12 um XCB of the hold switch raises it: an intermediate extracted netlist gave 19.2 mV with 10 um capacitors in both switches, 25.3 mV with the 12 um hold XCB, and 30.7 mV with the 14 um XCB and 16 um XMS in the sampling switch as well. The hold XCB stays at 12 um for sw_hold_ron. The glitch row (10 mV) is missed on the schematic too (29.0 mV with the 12 um hold XCB and the wider sampling switch, midscale, schematic, tt).

## Sampling plates

Cause: the ladder charges the plate, its channels and bus, VLAD and the bootstrap nodes of the sampling switch, which follow the plate. The first drawing had 67 fF on LA and 62 fF on LB, and tau_samp came out at 2.18 ns at ss_cold and 2.21 ns at ss_hot (sdh_static, extracted), against 1.95 ns on the schematic at ss_hot.

Fix: the plate's track no longer runs beside VSS, it drops to the array bus at the hold switch so that track and bus end there, the channels and bus are 0.4 um wide, and the VLAD spine wire stands 2.5 um off the supplies with an empty track between VLAD and SAB. LA now carries 39 fF and LB 35 fF, VLAD 16 fF (extracted). With the wiring taken out of the extracted netlist one part at a time (sdh_static, ss_hot, 16 um sampling switch), the plate's wiring cost 0.15 ns, the bootstrap nodes of the sampling switch 0.07 ns, VLAD 0.05 ns and XA 0.03 ns, and the switch itself is no longer the limit: a 24 um XMS or a 20 um XCB moved tau by under 7 ps. sw_tau_samp is still missed at the slow corners.

## Branches face to face between the rows

Cause: with the rows ABBA over BAAB, every column had a unit of each branch face to face across the row gap, which left about 0.18 fF of the 0.40 fF between each amplifier plate and the other branch's ladder plate. chain_step (extracted, no mismatch) gave a memory of 0.68 LSB at tt and 0.81 LSB at ff_hot in the sign-off run of the merged tree.

Fix: both rows are ABBA, so a unit faces a unit of its own branch across the gap, and each branch's centroid still lies at the centre of the array in both directions. XA to LB is now 0.10 fF and XB to LA 0.17 fF (extracted). XB to LA stays larger because both channels of branch B run between its own units and those of branch A, while branch A's channels lie at the array's outer edges. chain_step (extracted, no mismatch) gives:

| Corner | memory_lsb | settle_lsb | level_err_mv | overshoot_pct |
|---|---|---|---|---|
| tt | 0.404 | 0.086 | 1.58 | 4.12 |
| ss_cold | 0.393 | 0.108 | 2.29 | 5.19 |
| ss_hot | 0.428 | 0.316 | 1.20 | 3.66 |
| ff_hot | 0.502 | 0.175 | 1.28 | 3.95 |

The memory row is met at three corners and missed by 0.002 LSB at ff_hot, where branch B holds code 255 0.78 mV lower after code 0 than after code 255. midscale (tt, extracted, no mismatch) gives a glitch of 28.4 mV and an offset of -1.0 mV. sdh_static and clkgen_timing give the same figures as before within 10 ps and 1 ohm. The planted layout fault follows the new plan.
