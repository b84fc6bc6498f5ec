# clkgen design failures

## Long-channel delay chain

The first gap chain used three inverters of L = 1 um. Each one loaded the next with a large gate, and the gap came out at 1.5 ns at ff_hot, with the hold switch closing 3.5 ns after the CLK edge at ss_hot. The chain now has four inverters of L = 0.28 um, and clkgen_timing gives a gap of 0.31 ns at ff_hot and 0.56 ns at ss_hot (schematic).

## Hold drive waiting on the lead chain

The hold drives were first taken from the late tap of the phase chain, the same tap that opens the sample switch after the early drive. That put the four lead stages into the path twice, once on the ending phase and once on the new one. The hold drives (XHAB, XHBB) and the closing edge of the sample drives (XSA, XSB) now start from the early tap, and only the opening of SA and SB waits for the lead chain.

## Bootstrap on before its pull-down released

With HB driven one stage ahead of HBB, the bootstrap started to charge G while XMD2 in sdh_network_hold still held G low through the HBB input. The switch reached its on threshold about 0.25 ns after HB at ss_hot (clkgen_timing, schematic). HB is now the inverse of HBB (likewise HA and HAB), so the pull-down lets go first.

## Operating point at ss_cold

The combined clkgen and sdh_network deck did not find an operating point at ss_cold ("timestep too small" in the transient operating point, with NaN on every node). clkgen_timing therefore starts with uic and holds PD high for the first 3 ns, which settles every node from a known state. Any other deck that holds both cells may need the same start.

## Hold drivers for transmission gates

With plain transmission gates in the hold loop, HAB and HBB drive the INN switch and the hold gate PMOS, about 0.3 pF, and HA and HB drive a 30 um NMOS of L = 0.35 um. XHAB and XHBB grew to 14 um and 10 um, and XHA and XHB to 4 um and 8 um. clkgen_timing now takes a hold as closed when its PMOS gate has fallen to 0.3 V and its NMOS gate has reached half the supply. It gives a gap of 0.31 ns at ff_hot and an edge to hold of 1.51 ns at ss_hot and 1.46 ns at ss_cold (schematic). The early path kept its gates and sizes.

## Hold opening with the VCM switch

The hold drives (XHAB, XHBB) started from the early tap A1N or A2N, the same node as the VCM switch of the ending sample, so the ending hold opened while that switch was still closing and put a kick into the sample that depended on the previous code (doc/failures/chain.md). XE1 and XE2 are now NAND gates of the early tap and the second stage of the lead chain (L12, L22). A hold still closes on the early tap and now opens two stages later, behind SAEB. clkgen_timing prints vcm_lead_ns, the lead of the VCM switch opening over the first other drive of the same edge that crosses half the supply.

## Hold closing with bootstrapped hold switches

clkgen_timing now takes a hold as closed once its INN switch gate is down to 0.3 V and the boosted gate of its VOUT-side switch stands half the supply above the plate. The bootstrap adds about 0.15 ns behind HB, and with the extra stage the first cut of this path gave an edge to hold of 1.76 ns at ss_hot. A1N and A2N drive a fanout of about eight, and their unit NAND gates took 0.19 ns to fall at ss_hot. XCKN, XCKP, XA1 and XA2 were doubled, the code-delay copy in r2r_dac with them. A wider PMOS in XE1 only loaded A1N further (1.84 ns), so XE1 and XE2 stay at 4u/6u. The hold bootstrap has a larger XMT and XMK than the sampling switch.

The figures of the repaired clock generator with the bootstrapped hold switches (clkgen_timing, schematic) are:

| corner | gap_ns | edge_to_hold_ns | early_lead_ns | vcm_lead_ns |
|---|---|---|---|---|
| tt | 0.350 | 1.076 | 0.142 | 0.145 |
| ss_cold | 0.461 | 1.605 | 0.220 | 0.229 |
| ss_hot | 0.533 | 1.655 | 0.216 | 0.226 |
| ff_hot | 0.303 | 0.820 | 0.101 | 0.102 |

The gap at ff_hot and the edge to hold at ss_hot are close to their limits together, because both run through the same gap chain.

## Code-delay figure taken by the VCM kick

With the 35 um VCM switches the opening edge kicks the 2 ohm VCM source, and through the sampling capacitor VLAD, by about 0.9 mV at ff_hot. r2r_delay took that kick for the code leaving its level by 0.5 LSB and printed a margin of -0.21 ns, while the leg drives moved about 1 ns later. The bench now takes the code as arrived at 2 LSB, which the code edge passes about 25 ps after 0.5 LSB.

## Drivers for the drawn switch load

The drawn sdh_network puts far more wire on the drive nets than the 5 to 10 fF estimated for the schematic. The extracted netlist (`signoff extract`) gives about 72 fF on SA and SB, 28 fF of it beside HA and HB, 61 fF on HA and HB, 38 fF on HAB and HBB and 21 fF on SAEB and SBEB. With that load the first cut gave the figures below (clkgen_timing, extracted sdh_network, clkgen schematic). The NAND3 XSA took 0.33 ns from L1N to SA at ss_hot, so SAB became the last drive of the ending group and ate the gap at every corner.

| corner | gap_ns | edge_to_hold_ns | early_lead_ns | vcm_lead_ns |
|---|---|---|---|---|
| tt | 0.188 | 1.163 | 0.281 | 0.148 |
| ss_cold | 0.195 | 1.764 | 0.431 | 0.234 |
| ss_hot | 0.264 | 1.803 | 0.434 | 0.231 |
| ff_hot | 0.179 | 0.877 | 0.213 | 0.105 |

A nanosecond of gap taken from the gap chain at ff_hot costs about 1.55 ns of edge to hold at ss_hot, and one taken from logic stages costs about 2.1 ns, so lengthening the gap chain alone cannot meet both rows. The margin came from the ending drives and the lead chain instead.

- XSA and XSB are NAND2 gates of L1N and ULN with an 8 um NMOS, and XSAB and XSBB have a 6 um PMOS. The sampling switch now closes on L1N as well, four stages after the early tap, which only shortens sampling by about 0.3 ns. A1N and A2N lose the XSA and XSB inputs.
- XL11 to XL14 (and XL21 to XL24) are tapered up to 1.5u/3u where they drive XE1 and XSA. This moves the whole lead chain earlier and costs early and VCM lead, now 77 ps at ff_hot.
- XHA and XHB are 12u/12u, so HA and HB fall right behind HAB and HBB.
- The two gap chains differ. The rising CLK edge starts phase 1 through the NAND2 XA1, which turns faster than the NAND3 XA2, so XK21 to XK24 have L = 0.285 um and XK11 to XK14 have L = 0.275 um.

Taking PDB out of XA2 (a NOR in place of XK14) and wider XE1, XE2, XHAB and XHBB were also tried. Each made A1N or A2N slower or cost more edge to hold than it gave in gap. The hold bootstrap itself takes 0.23 ns from HA to a boost of half the supply at ss_hot, which a faster HA does not shorten.

The resized drivers give (clkgen_timing, extracted sdh_network, clkgen schematic):

| corner | gap_ns | edge_to_hold_ns | early_lead_ns | vcm_lead_ns | ug_gap_ns |
|---|---|---|---|---|---|
| tt | 0.376 | 1.063 | 0.107 | 0.107 | 0.659 |
| ss_cold | 0.503 | 1.602 | 0.166 | 0.164 | 0.965 |
| ss_hot | 0.573 | 1.646 | 0.165 | 0.165 | 1.011 |
| ff_hot | 0.322 | 0.809 | 0.077 | 0.077 | 0.506 |

pd_ok is 1 at every corner. chain_step at tt (extracted core) is unchanged within a few tenths of a percent: settle 0.117 LSB (0.118 before), memory 4.26 LSB (4.35), overshoot 4.75 % (4.65), power 1.038 mW (1.034). Every held level moved by about -0.12 mV, so level_err_mv went from 8.02 to 8.19 mV. The worst level is the 0 to 255 step, which the memory row covers.
The shift stays with XHA and XHB at their former 6u/12u (8.20 mV, chain_step at tt), so it comes from the new sampling drive edges and not from the hold drives. On the schematic sdh_network the resized clkgen gives a gap of 0.343 ns at ff_hot and an edge to hold of 1.535 ns at ss_hot (clkgen_timing --schematic).

## Planted fault on the early phase

The planted fault clkgen_late_early_phase takes XSAEP from L1N in place of A1N, so SAEB opens after SA. With the slow NAND3 XSA of the first cut and the extracted load, SA trailed SAEB even then and the fault went unseen. With the resized drivers the patched clkgen gives early_lead_ns from -0.139 ns (ss_hot) to -0.061 ns (ff_hot) at the four corners (`signoff run signoff/bonhold.toml --only faults`, its patched run of clk_early_lead), against 0.077 to 0.166 ns without the patch. A copy of the clkgen_timing deck gives vcm_lead_ns of -0.061 ns at ff_hot and -0.144 ns at ss_cold with the patch.

## Buffer floating in power-down

In power-down every drive of sdh_network was open: CLK stopped at XCKN and XUN held UN high through PDB. LA, LB, XA, XB, INN and N then touched only open switches and capacitors, so the wake deck needed a 1 TOhm shunt on every node to find its operating point at PD high, and silicon would start each wake from levels set by leakage (design review R15).

clkgen now drives the unity-gain state of the existing switches in power-down: XUN is an OAI21 of UG or a delayed PD, and HOFF, so UN falls once both holds are open. Both branches sample (LA and LB on VLAD, which the ladder holds at VREFL; XA and XB on VCM; N on VSS), and the unity-gain T joins INN and U to VOUT, which XMPD ties to VREFL. Small park switches in sdh_network gated by PD were the other way; they would add junction capacitance and leakage on INN and the plates and need the drawn cell and LVS to change, so they were not built.

The release passes through the same gates as the end of unity gain. PD reaches XUN through XPDB and three inverters of L = 0.28 um (XPD1 to XPD3), so A1N and A2N settle from the restarted CLK before UN rises, and the branch that stays in sampling sees no drive open and close again. clkgen_timing releases PD 10 ns into phase 2 with UG low and prints park_gap_ns, the time from the last of the VCM, sampling and unity-gain drives of the ending branch to its hold; a dip of a drive of the other branch counts as a gap of zero. The park is checked in pd_ok. `signoff sim signoff/bonhold.toml clkgen_timing --corner tt,ss_cold,ss_hot,ff_hot` (extracted sdh_network, clkgen schematic):

| corner | gap_ns | edge_to_hold_ns | early_lead_ns | vcm_lead_ns | ug_gap_ns | park_gap_ns | pd_ok |
|---|---|---|---|---|---|---|---|
| tt | 0.375 | 1.051 | 0.106 | 0.106 | 0.630 | 0.599 | 1 |
| ss_cold | 0.502 | 1.573 | 0.164 | 0.164 | 0.927 | 0.882 | 1 |
| ss_hot | 0.572 | 1.624 | 0.163 | 0.163 | 0.967 | 0.920 | 1 |
| ff_hot | 0.321 | 0.801 | 0.076 | 0.076 | 0.484 | 0.465 | 1 |

The planted fault clkgen_late_early_phase still applies (its context moved by ten lines and the patch was regenerated), and a patched copy gives early_lead_ns = -0.088 ns at tt (clkgen_timing at tt on the copy), so its row still fails.

## Bootstrapped sampling switch parked from a cold start

clkgen_timing started with uic, every node at 0 V, and 3 ns of power-down. With the park, the sampling switches are on from t = 0 and their bootstrap capacitors have had no off phase: the charging TOP drags the unheld BOT up through XCB, XMT stays off and the gate of XSA stayed at 0.01 V for 80 ns, with LA at 0.72 V in place of VLAD's 0.6 V. The first hold of branch A then closed on a plate at the wrong level, and edge_to_hold_ns rose from 1.049 to 1.061 ns at tt and from 1.62 to 1.644 ns at ss_hot (clkgen_timing with uic, extracted sdh_network). The deck now starts from the operating point in power-down, which converges at every corner now that no node floats (dynamic gmin or source stepping, no transient fallback), and gives the table above.

In silicon a power-up straight into power-down leaves LA and LB held only by that off switch until leakage pulls BOT down and the switch reaches its DC on-state, a time that was not simulated. It does not reach the output: between the release and unity gain the phases run and give every bootstrap capacitor its charge before the first valid hold. The wake bench starts from the operating point, so it does not cover this start.

wake without the shunt, `signoff sim signoff/bonhold.toml wake --corner tt`, then `--corner ss_cold`, `ss_hot` and `ff_hot` one at a time (extracted ota and sdh_network; clkgen, r2r_dac and the sequencer from their schematics). Each operating point at PD high converged by dynamic gmin stepping, with no transient fallback. The figures before the park come from the merged sign-off run with the shunt.

| corner | wake_us | ipd_ua | ipd_ua before the park | VOUT between the second release and UG |
|---|---|---|---|---|
| tt | 0.7532 | 2.78 | 2.77 | 0.285 to 0.931 V (0.388 to 0.890 V before) |
| ss_cold | 0.7533 | 2.41 | 2.36 | 0.295 to 0.872 V |
| ss_hot | 0.7533 | 2.74 | 3.04 | 0.283 to 0.869 V |
| ff_hot | 0.7531 | 8.55 | 8.60 | 0.275 to 0.954 V (0.350 to 0.925 V before) |

VOUT sits at VREFL through each power-down, and between a release and the first UG edge it swings as the OTA restarts into the parked plates, somewhat wider than before, with READY low. pd_current is still missed at ff_hot (8.55 uA against the 5 uA stretch row), as before, because the counter flops are still clocked in power-down.

## Operating point in power-down at ss_cold after the spine redraw

Cause: clkgen_timing starts from the operating point in power-down. After the spine of sdh_network was redrawn, the extracted cell's bootstrap nodes left that point singular at ss_cold: dynamic and true gmin stepping, source stepping and ngspice's transient fallback all failed, and the four clock rows had no value at ss_cold in the sign-off run of .ci/run on a clean clone of the tree before this fix. That also voided the fault clkgen_late_early_phase, whose row then failed without it.

Fix: `.option noopiter itl1=1000`, gmin stepping from the start, as the chain fixture has. `signoff sim signoff/bonhold.toml clkgen_timing --corner ss_cold,tt` meets every row (gap 0.502 ns, edge to hold 1.573 ns, early lead 0.164 ns at ss_cold); the run folders of the sign-off run at ss_hot and ff_hot, rerun by hand with the option, give their figures unchanged; the fault applied by hand at tt gives an early lead of -0.088 ns.

## Drawn wire on the gap chain and the path to the hold

The drawn clkgen (layout/clkgen.py) stands in two mirrored groups about the substrate tie on the centre line, phase 1 above and phase 2 below, with the drivers at the end that faces sdh_network. Each device is a kit PCell with its gate facing a band of tracks between the nmos and the pmos row, and every pad reaches its net's track by a straight Metal3 wire. The estimated wire loads of the schematic (XCW1 to XCW8) were taken out, since the extraction now gives them.

Cause: the first drawing put every net on one Metal2 track in a band of ten tracks, so each gate input and output carried two Metal3 wires across the whole band. The inverters of the gap chain (0.5u/1u at L = 0.275 um) then drove about 4.5 fF of wire each, close to their own gate load, HA and HB ran 35 fF of track to XHOFF at the far end, and CKN carried its label's track to the left edge (21 fF). With the schematic's sizes, clkgen_timing on the extracted clkgen gave an edge to hold of 2.217 ns at ss_hot and 1.404 ns at tt, against 1.615 and 1.051 ns with the schematic clkgen, and a gap of 0.941 ns at ss_hot. Per stage at the rising CLK edge at ss_hot, the gap chain took 710 ps against 342 ps, CLK to L2N 659 ps against 507 ps, and Q2 to A1N 208 ps against 143 ps.

Fix, in the drawing: the gates that move only with PD and UG fill the left ends, XHEN and XHOFF stand beside the hold drivers, CKN is labelled on its own wire, and each level of the band holds a Metal2 and a Metal4 track, with the nets of both groups on Metal4 and joined on Metal5. The band fell from ten levels to six and seven, CKN to 12 fF and HB to 13 fF. That gave an edge to hold of 2.063 ns at ss_hot and a gap of 0.464 ns at ff_hot (the CLK edges at 80 and 105 ns of clkgen_timing, extracted, schematic sizes).

Fix, in the circuit (cells/clkgen.spice), taken from runs on the extracted netlist with its device sizes edited and then redrawn:

| Device | Schematic alone | With the drawn wire | Effect |
|---|---|---|---|
| XK11 to XK14, XK21 to XK24 | L = 0.275, 0.285 um | L = 0.17, 0.18 um | the wire now gives part of the gap |
| XCKN | 2u/2u | 4u/4u | CKN crosses to XA2 |
| XA1, XA2 | wp = 2u | wp = 4u | faster A1N and A2N into their wire |
| XL11 to XL14, XL21 to XL24 | 1u/2u, 1.5u/3u | 1.5u/3u, 2.25u/4.5u | shorter path to L1N and L2N |
| XHA, XHB | 12u/12u | 12u/24u | faster boost of the hold switch |
| XSAB, XSBB | wp = 6u | wp = 9u | the last drive to end, so the gap grows |

The wider lead chain costs early and VCM lead, now 70 ps at ff_hot. clkgen_timing on the extracted clkgen and sdh_network (`signoff sim` on a copy of signoff/bonhold.toml with clkgen's layout key, before the key was committed) gives:

| Corner | gap_ns | edge_to_hold_ns | early_lead_ns | vcm_lead_ns | ug_gap_ns | park_gap_ns | pd_ok |
|---|---|---|---|---|---|---|---|
| tt | 0.421 | 1.051 | 0.101 | 0.094 | 0.882 | 0.858 | 1 |
| ss_cold | 0.644 | 1.657 | 0.161 | 0.146 | 1.294 | 1.261 | 1 |
| ss_hot | 0.668 | 1.660 | 0.159 | 0.148 | 1.402 | 1.366 | 1 |
| ff_hot | 0.316 | 0.763 | 0.072 | 0.070 | 0.700 | 0.685 | 1 |

The gap at ff_hot and the edge to hold at ss_hot are again within 16 ps and 40 ps of their rows.

chain_step at tt with ota, sdh_network and clkgen extracted (`signoff sim`, same copy of the configuration) gives a settle error of 0.086 LSB, a memory of 0.113 LSB, function_corners of 1.32 mV, an overshoot of 3.99 % and 1.047 mW, against 0.084 LSB, 0.119 LSB, 1.26 mV, 4.06 % and 1.04 mW with the schematic clkgen. r2r_delay with the extracted clkgen and the schematic r2r_dac gives a code-delay margin of 0.619 ns at ff_hot and 1.092 ns at ss_hot.

The planted fault clkgen_late_early_phase now redraws and extracts the cell again (`make build/merged/clkgen.spice`), since the layout script reads the netlist. On a patched copy of the tree, clkgen_timing gives an early lead of -0.058 ns at ff_hot and -0.083 ns at tt (`signoff sim signoff/bonhold.toml clkgen_timing`), against 0.072 and 0.101 ns without the patch.
