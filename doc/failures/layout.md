# Layout failures

The drawn sdh_network is one gdstk script (layout/sdh_network.py) on the kit's PCells. The twelve 0.1 pF units of the two branches sit in one array, rows ABBA over BAAB, inside a ring of shorted dummy units whose plates meet on a Metal5 band tied to the substrate at its corners. Each unit reaches a channel of its own branch between the columns, top plate on TopMetal2 and bottom plate on Metal4, with branch A's channels joined above the array and branch B's below it. Each channel ends at the last unit that uses it. Cx and the two Cy units stand in a column on the amplifier side. The switches of branch A are drawn above the array, and branch B is the same cell mirrored below it. The ground switches of N, the power-down clamp and the unity-gain T stand right of a vertical spine on the amplifier side, where INN, VCM and VOUT are labelled.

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

With the present circuit, sdh_static on the extracted netlist gives:

| Corner | Hold loop, extracted | Boost of the hold switch | tau_samp |
|---|---|---|---|
| ss_cold | 530 ohm | 0.78 to 0.81 V | 2.18 ns |
| ss_hot | 474 ohm | 0.78 to 0.81 V | 2.21 ns |
| tt | 328 ohm | 0.85 to 0.88 V | 1.81 ns |
| ff_hot | 252 ohm | 0.89 to 0.94 V | 1.52 ns |

The schematic gives 459 ohm at ss_cold (sdh_static, schematic), so sw_hold_ron (at most 500 ohm) is still missed at ss_cold on the drawn cell. The wiring left on G and TOP is about 10 fF that does not follow them, most of it to the substrate. A trial with XCB of 12 um by 12 um in both the circuit and the layout, made before the INN dummies were added, gave 411 ohm at ss_cold (sdh_static, extracted) and 383 ohm on the schematic, which would meet the row.

## Coupling from INN to VOUT

Cause: the INN and VOUT spine wires ran side by side for about 100 um, and the shared switches' INN and VOUT tracks were neighbours. The extracted netlist had 21.5 fF between INN and VOUT. Such a capacitance is not reset between samples, so it carries part of the previous held level into the next hold.

Fix: INN is the first spine wire and VOUT the last, and no INN track of the shared switches lies next to a VOUT track. About 3.8 fF remain (extracted), of which 2.8 fF lie between the interleaved source and drain strips of XMUP (the device extracted alone).

## Sampling plates

The ladder plates carry 67 fF (LA) and 62 fF (LB) in the extracted netlist, 43 fF and 39 fF of it to the substrate, most of which is the units' own Metal5 bottom plates. The difference comes from the third channel of branch A, because five channels cannot be shared evenly between two branches. tau_samp comes out at 2.18 ns at ss_cold (sdh_static, extracted) against 1.81 ns on the schematic. This is still open.
