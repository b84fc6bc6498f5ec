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

## Wires of INN and VOUT that cross, and plate wires beside the other branch

This is the fifth recorded attempt on the memory row.

Cause: the 0.29 fF left between INN and VOUT came from wires that cross. Magic counts the fringe of a crossing out to 8 um from each edge: a 0.3 um Metal2 wire under a 0.3 um Metal4 wire gives 0.031 fF and a 0.5 um Metal3 wire 0.079 fF. A grounded Metal3 shield between them helps little, because most of the fringe lies beyond it: of the 0.045 fF of a 0.5 um Metal2 wire under a Metal4 wire, a square shield 1 um wide left 0.037 fF, 6 um 0.012 fF and 12 um 0.003 fF (Magic on the crossing alone). With the spine drawn INN, VCM, SA, SB, VSS, N, VDD, VOUT from the array side, both Cy links (Metal3) and the VOUT track of each branch crossed the INN spine wire, and the INN track of the shared devices crossed the VOUT spine wire and the VOUT wire of XMUP2. Taking the wires off one at a time gave 0.19 fF for the two Cy links, 0.04 fF for the branch tracks and 0.08 fF for the shared INN track. In the array, the channels of branch B each run between a unit of branch B and a unit of branch A, and the amplifier plate's TopMetal2 wire in the middle of the channel stood 2.2 um from the branch A unit's plates, the ladder plate's Metal4 wire 3 um. These gave most of XB to LA, XA to LB and XA to XB.

Fix:

- The spine runs VOUT, VDD, N, VSS, SB, SA, VCM, INN from the array side. The Cy links and the VOUT tracks of the branches end before the INN wire, and the INN track of the shared devices starts after the VOUT wire. In each branch the INN track lies further from the array than the VOUT track, so the VOUT spine wire ends before it reaches the INN tracks.
- XMPD and XMUP2 share one VOUT track, the only VOUT wire that passes the INN spine wire. The T is drawn U, INN, U, VOUT from the left (XMUP1 first), so that the INN track of the shared devices ends at XMUP1 before any VOUT wire of the T.
- Cx's INN link leaves below Cx on Metal2 and N's above it, so that N's link lies between INN and the VOUT track of the shared devices. The two crossings that remain (the Cx link under the VOUT spine wire, the VOUT track under the INN spine wire) pass under the other wire on 0.2 um Metal1 jumpers 4 um long, which took INN to VOUT from 0.087 to 0.075 fF.
- The spine stands 2.5 um further from the array, so that the VOUT spine wire is more than 8 um from the amplifier plate's bus and link: at 7.5 um, XA to VOUT had risen from 0.057 to 0.069 fF.
- In the two channels that lie between a unit of each branch (those of branch B), the amplifier plate's TopMetal2 wire runs over the centre of its own units and the ladder plate's Metal4 wire 0.8 um inside their edge, so that the channel holds no plate wire beside the branch A units.

Extracted capacitance of sdh_network (`signoff extract signoff/bonhold_core.toml sdh_network`, the wires 'Cw' between the two nets summed; totals are the wiring of each net):

| Extracted capacitance | Before | Spine only | After |
|---|---|---|---|
| INN to VOUT | 0.288 fF | 0.075 fF | 0.075 fF |
| XA to LB | 0.102 fF | 0.102 fF | 0.021 fF |
| XB to LA | 0.171 fF | 0.171 fF | 0.030 fF |
| XA to XB | 1.420 fF | 1.420 fF | 0.678 fF |
| XA (XB) to VOUT | 0.057 fF | 0.057 fF | 0.057 fF |
| SA, SB to VOUT | 0.16, 0.18 fF | 0.12, 0.12 fF | 0.12, 0.12 fF |
| SA, SB to INN | 0.13, 0.12 fF | 0.12, 0.13 fF | 0.12, 0.13 fF |
| UGSB to VOUT, INN | 0.63, 0.53 fF | 0.88, 0.45 fF | 0.88, 0.45 fF |
| INN, total | 50.9 fF | 53.3 fF | 53.3 fF |
| VOUT, total | 54.6 fF | 52.5 fF | 52.5 fF |
| XA, XB, total | 41.0, 37.8 fF | 41.1, 37.9 fF | 40.5, 35.8 fF |
| LA, LB, total | 36.0, 32.2 fF | 36.0, 32.2 fF | 35.6, 31.5 fF |
| U, total | 15.6 fF | 18.4 fF | 18.4 fF |

INN carries 2.4 fF (4.7 %) more wiring than before, from the longer INN tracks of the branches and the longer Cx link now that INN is the last spine wire. UGSB does not move while the buffer runs. The cell is 2.5 um wider (20503 um2 against 20163 um2).

`signoff run signoff/bonhold_core.toml` passes drc, lvs, pex and its rows, and the planted layout fault still fails lvs:sdh_network. sdh_static (extracted, from that run) gives a hold loop of 413 ohm at ss_cold, 392 ohm at ss_hot, 284 ohm at tt and 228 ohm at ff_hot, and tau_samp 2.05, 2.08, 1.69 and 1.42 ns, against 2.06, 2.09, 1.70 and 1.42 ns before: sw_tau_samp is still missed at the slow corners.

chain_step (extracted ota and sdh_network, no mismatch; `signoff sim signoff/bonhold.toml chain_step --corner ff_hot,tt --out build/runs/iv_step -j 2` and `--corner ss_cold,ss_hot --out build/runs/iv_step_ss -j 2`; the spine change alone in build/runs/iv_step_inn) gives:

| Corner | memory_lsb before | spine only | after | settle_lsb | level_err_mv | overshoot_pct |
|---|---|---|---|---|---|---|
| tt | 0.404 | 0.267 | 0.119 | 0.084 | 1.26 | 4.06 |
| ss_cold | 0.393 | | 0.113 | 0.107 | 1.97 | 5.12 |
| ss_hot | 0.428 | | 0.154 | 0.323 | 0.95 | 3.60 |
| ff_hot | 0.502 | 0.357 | 0.172 | 0.175 | 0.98 | 3.89 |

The spine change alone was run at tt and ff_hot only. The memory row is now met at every corner with at least 0.33 LSB to spare, and settle, level error and overshoot stay within their rows (settle at ss_hot 0.323 LSB against 0.316 before).

midscale (tt, extracted, no mismatch; `signoff sim signoff/bonhold.toml midscale --corner tt --samples 0 --out build/runs/iv_mid -j 1`) gives a glitch of 28.8 mV against 28.4 mV before and an offset of -0.9 mV against -1.0 mV. The glitch row (10 mV) is still missed, as before. The README's results and the memory row in signoff/pending still give the figures of the previous drawing until the next whole sign-off run.

## Two layout builds at once

Failure: `make all` in one tree while .ci/run drew the layouts of a clean clone stopped in layout/ota.py: KLayout could not find /tmp/bondpad_code_pre.py, and the cached device's .tmp.gds was never written.

Cause: the kit's PCell library writes each preprocessed PCell module under a fixed name in the temporary folder and removes it after loading, so two KLayout runs at once remove each other's files. `make -j` on one tree would meet the same, and two scripts drawing the same device also shared one temporary GDS name.

Fix: layout/devices.py runs each KLayout in a temporary folder of its own under build/layout/devices, with TMPDIR pointed at it and its script and GDS inside it, and moves the GDS into the cache when it is done. `make -j2 layout` on an empty build/layout then ran both cells at once, and ``signoff run signoff/bonhold_core.toml --only drc,lvs,pex`` passed with extracted netlists equal byte for byte to those of the .ci/run of commit 1176582.

## Extracted benches three to ten times slower than the schematic

Failure: with r2r_dac and clkgen drawn, r2r_dc took 781 CPU s at tt against 80 s on the schematic, clkgen_timing 247 s against 61 s, and chain_step 1344 s with r2r_dac extracted against 447 s with only ota and sdh_network extracted (`signoff sim` at tt with each layout key in a scratch copy of the configuration, the machine shared). With all four cells extracted, CI's chain benches and their mismatch samples could not fit the 30-minute aim.

Cause: Magic extracts every finger of a multi-finger device as a device of its own, so the drawn cells held 1546 MOSFETs (r2r_dac 954, clkgen 298, ota 188, sdh_network 106) where the schematics hold one instance with ng fingers. The kit's own KLayout LVS combines such parallel devices by default (its combine_devices step).

Fix: scripts/merge_fingers.py merges each set of parallel fingers of Magic's extraction (the same nets, with drain and source in either order, the same model, length and finger width) into one device with the fingers' total width, ng and junction areas and perimeters, and leaves every capacitor and other line as it is. `make merged` runs `signoff extract layout/extract.toml CELL` and the script for each drawn cell, and both configurations simulate build/merged/CELL.spice through their `extracted` keys. signoff's pex check takes these netlists (they match the schematics and keep all of Magic's capacitance). The cells now hold 497 MOSFETs (r2r_dac 268, clkgen 134, sdh_network 52, ota 43).

| Bench at tt | Magic's extraction | Fingers merged |
|---|---|---|
| r2r_dc, r2r_dac extracted: CPU | 781 s | 76 s |
| r2r_dc: inl_sw_lsb, drn_d7_ohm | 0.1849578 LSB, 4.499342 ohm | 0.1849578 LSB, 4.499320 ohm |
| ota_gain, ota extracted: gain_0v60_db, idd_ma | 73.296 dB, 0.78276 mA | 73.296 dB, 0.78276 mA |
| ota_ac: ugf_mhz, pm_hold_deg, restart_ns | 174.76 MHz, 59.53 deg, 55.6 ns | 184.55 MHz, 60.63 deg, 49.6 ns |
| clkgen_timing, ff_hot: gap_ns | 0.316 ns | 0.307 ns |
| chain_step, the four cells extracted: CPU | 1164 s | 502 s |
| chain_step: settle_lsb, level_err_mv, memory_lsb, overshoot_pct | 0.084 LSB, 1.37 mV, 0.171 LSB, 3.99 % | 0.059 LSB, 0.84 mV, 0.120 LSB, 3.68 % |

DC figures agree to five digits or better. The OTA's crossing is 5.6 % higher with the fingers merged. Both netlists carry the same junction areas, perimeters and wiring capacitance, so the difference lies in how the device model treats one device of ng fingers against ng devices of one finger; which of the two parts of the model moves the crossing was not isolated. The merged netlist reads the chain as slightly better settled and more accurate; every row of chain_step holds on both with at least three times its figure to spare, so the choice changes no verdict at tt. The other corners were not run on Magic's unmerged extraction. ota_gain and ota_ac came from `signoff sim signoff/bonhold.toml ota_gain ota_ac --corner tt` with and without the extracted keys, r2r_dc from its run folder with each netlist, chain_step from `signoff sim signoff/bonhold.toml chain_step --corner tt` and the same command on a copy of the configuration without the extracted keys, and clkgen_timing from the clkgen failure note (Magic's extraction) and `signoff sim` with the merged netlists.

## Extraction crashed with HOME unset

Cause: `make chain` on a fresh clone with HOME unset stopped at `signoff extract layout/extract.toml r2r_dac`: Magic 8.3 exited on a segmentation fault (status -11) right after it read the kit's magicrc. The same extraction script run by hand finishes with HOME pointing at an empty folder and crashes again with HOME unset. .ci/run never saw it, because it points HOME at an empty folder of its own when HOME is empty or missing.

Fix: the Makefile points HOME at build/home when HOME is unset or names no folder, so every make target, extraction included, runs as .ci/run does. `make chain` was then run on a fresh clone with HOME unset (README).

## The stock grid did not fit the sequencer's block

Cause: with the sequencer's die cut from 140 to 56 um, so that its routed block fits beside clkgen, the kit's grid stopped at its TopMetal1 straps (`bash flow/run.sh`: PDN-0185, 38.4 um of core for 40 um of straps at a 75.6 um pitch). A first grid of its own, with Metal5 straps against the Metal5 ring, left the Metal1 rails unconnected (PDN-0179).

Fix: flow/pdn.tcl keeps the kit's Metal1 rails and connections, with Metal4 straps every 12 um and a Metal5 and Metal4 ring that the macro's straps land on. The routed block has no routing violation and slack of 0.603 ns at the slow corner and 0.107 ns at the fast one, against 0.612 and 0.111 ns on the 140 um die.

## Stubs onto the routed block's pins

Cause: the first macro drew its Metal2 stubs 0.3 um wide from the centre of the sequencer's 0.2 um pins, and the stub's edge made a notch beside CLAMP's pin (M2.b, 0.21 um, in `signoff run signoff/bonhold_core.toml --only drc,lvs`). LVS passed on that run.

Fix: the stubs are as wide as the pins up to the block's edge.

## VOUT beside INN between sdh_network and the ota

Cause: the first macro ran INN, VCM and VOUT from the spines of sdh_network to the ota on Metal5 at the heights of the ota's terminals, which put INN's wire next to VOUT's, 3.6 um apart over 28 um. The extracted macro held 0.63 fF from VOUT to INN against 0.07 fF in sdh_network alone. That capacitor keeps the last held level's charge across the change of branch, about 1.7e-3 of the step against a 0.4 pF flip-around capacitor, and chain_step at tt gave memory_lsb = 0.451 (limit 0.5), level_err_mv = 1.25 and branch_mv = 0.68, against 0.120, 0.84 and 0.31 with the estimated wires (`signoff sim signoff/bonhold.toml chain_step --corner tt --samples 0`, the macro extracted).

Fix: INN runs 4.65 um lower than its terminal and rises on Metal3 beside the ota, so that VCM's wire lies between INN and VOUT. VOUT to INN fell to 0.13 fF, and the same run gives memory_lsb = 0.147, level_err_mv = 0.77 and branch_mv = 0.68.

## Branch A's switch drives longer than branch B's

Cause: clkgen sits below sdh_network, so the five drives of branch A run about 90 um further up the column than those of branch B. In the extracted macro each A drive carried 11 to 20 fF more than its B twin (SA 103.5 against SB 92.0 fF, HA 108.2 against HB 88.0 fF). The first whole sign-off run on the macro (`signoff run signoff/bonhold.toml`, commit 350c83c) missed f20 at 3.168 mV against 3 (tt sample 7; 30 samples from 0.136 to 3.168 mV; 2.19 mV with the estimated wires). Over the 30 samples the difference of the branches' held levels at midscale was +0.155 mV on average with a spread of 1.97 mV.

| Attempt, midscale at tt, 30 samples | Drive pairs, largest difference | Worst f20 | Branches A less B, mean and spread |
|---|---|---|---|
| none (the run above) | 20.2 fF | 3.168 mV, sample 7 | +0.155 mV, 1.97 mV |
| dead-end tails on the B drives for the length difference | 7.5 fF | 3.049 mV, sample 7 | -0.032 mV, 1.97 mV |
| tails trimmed from the extracted capacitance, with the clock-tree change below | 0.7 fF | 2.929 mV, sample 24 | +0.677 mV, 1.73 mV |

Fix: each B drive carries a dead-end Metal3 tail below clkgen's outputs, trimmed so that every pair lies within 0.7 fF in the extracted macro. The last row is `signoff sim signoff/bonhold.toml midscale --corner tt` on the macro as committed in c83d168. f20 is met, with 0.07 mV to spare. The spread of the branches' difference is a mismatch spread, about 2 mV, so the worst of 30 samples lands near 3 mV whatever the wiring. Its samples also move whenever the netlist's devices change order, because the draws follow that order, which is why the second and third rows name other samples and the means move by more than the wiring can explain. A margin on f20 needs a smaller spread from the switches on the amplifier plates, the same devices that set the glitch.

## Clock trees in power-down

Cause: the routed sequencer's clock trees, which run from CLK in power-down, were built from sg13g2_buf_4. With the routed block in the macro, pd_current at ff_hot rose from 6.44 to 11.65 uA (the stretch row, 5 uA; run of 350c83c).

Fix: the flow builds its clock trees from sg13g2_buf_1 (flow/config.mk). The routed block has no routing violation and slack of 0.609 and 0.110 ns, and the wake bench at ff_hot gives 10.46 uA (`signoff sim signoff/bonhold.toml wake --corner ff_hot --samples 0`). The rest of the rise is the routed block's 12 hold buffers, 15 clock and port buffers and 36 decap cells against the 24 cells of the synthesised netlist, which were not split further; the stretch row stays missed.
