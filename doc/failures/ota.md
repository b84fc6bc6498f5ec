# OTA design failures

The OTA is an NMOS-input folded cascode with gain-boosted cascodes on the output side. Each entry below is a circuit that did not work, its cause and the fix. Figures come from schematic simulations (ngspice, kit models) of the ota_gain and ota_ac decks or of hand runs of the same circuit.

## Plain folded cascode short of gain

The first cut, with fixed cascode bias, gave 41 to 43 dB at typical in an ota_gain style sweep. In this kit the intrinsic gain of the PMOS devices is 8 to 20 at the 0.15 V that the top of the output range leaves them, and the NMOS devices reach 20 to 30 at 0.3 V, so no sizing of the plain cascodes approaches 66 dB. The output-side cascodes MP4 and MN4 are therefore driven by boosters, which raised the gain at VOUT = 0.6 V to 69 dB or more at every corner.

## PMOS booster that could not reach its output level

The first PMOS booster used an NMOS pair with a PMOS mirror load. Its output has to sit about 0.55 V below F2, which left its input devices out of saturation at VDD = 1.08 V, and its output level followed VDD while its mirror node did not. The resulting booster offset of 15 to 30 mV moved the drain of MP2 and gave up to 8 mV of systematic OTA offset at ff_hot. The booster now shifts F1 and F2 down by a source follower and uses a PMOS pair with an NMOS mirror, whose mirror node sits within 0.1 V of the output at the slow corners. The systematic offset is now below 0.6 mV at every corner.

## Booster peaking near the loop crossing

Boosters made of minimum devices without compensation cost 10 to 20 degrees of hold margin, and a booster with a slow internal mirror (NMOS load at L = 4 um) produced a resonance near 150 MHz in the loop gain. The booster outputs now carry 80 fF each, so the booster crossing lies below the pole of its own mirror, and the mirror load uses L = 2 um as a compromise between booster gain and that pole.

## Filtered booster reference

Comparing F2 and S2 with low-pass filtered copies of F1 and S1 (52 kOhm and 0.1 pF) kept the signal of the mirror side out of the boosters, but the filter's 5 ns time constant appeared as a 2 to 4 mV tail in the step response of the hold configuration. Comparing with the bias replicas instead left 1.6 mV of systematic offset at ff_hot, because the replica drains do not sit at the voltages of the main devices. The boosters compare with F1 and S1 directly, which costs about 3 degrees of margin.

## Power-down path through the booster

Parking the PMOS booster output at VDD in power-down drew 34 uA at ss_cold and 100 uA at ff_hot through the booster pair and its mirror, which stay connected to that node. The park devices were removed: with VBP at VDD every current source is off and the cascode gates may float. The power-down current is now 0.84 uA at ff_hot.

## Loop bench copies coupled through shared nets

The first ota_ac deck gave a hold crossing of 47 MHz instead of 165 MHz at typical. Its voltage-injection and current-injection copies shared the 100 ohm switch gate nets and the 2 ohm VCM net, so the volts of ac in the current-injection copy reached the other copies. Each copy now has its own source resistors. The loop bench of the whole buffer shares such nets in the same way and is affected.

## Dc path of 1 TOhm in the hold configuration

With 1 TOhm from VOUT to INN and from INN to the setting source, the gate current of the PMOS switch on INN (about 160 pA at typical) needs about 180 V on the setting source. Worse, the solver's current tolerance of 1 pA at INN moves VOUT by tenths of a volt: even with 10 GOhm, operating points at ss_cold jumped between 0.48 and 0.76 V for source values 10 uV apart. The bench uses 10 MOhm, whose pole near 20 kHz is four decades below the crossing, and sets the source by bracketing and false position.

## Offset above its allocation

A mismatch run of ota_gain at typical (30 samples) gives a standard deviation of 1.85 mV, so 5.5 mV at three sigma against an allocation of 4.5 mV. The input pair and the PMOS current sources contribute about 1.2 mV each, the latter mostly through the kit's 2 nm length mismatch at L = 0.3 um, which does not scale with area. The NMOS mirror adds 0.6 mV and the PMOS booster 0.3 mV. Lengthening the current sources to 0.5 um gained only 0.1 mV and cost 2 to 3 degrees of margin and 2 dB of gain at VOUT = 0.8 V at ss_hot, so it was not taken. Enlarging the booster's level shifters from 0.6 to 6 um2 removed 0.5 mV of its share.

## Slow boosters left a settling tail

With 80 fF on each booster output and 4 to 4.5 uA a side, the pmos booster crossed its own loop at 33 MHz and the nmos booster at 56 MHz at ss_hot, both below the 126 MHz crossing of the hold loop (Tian's method in the hold configuration of ota_ac, schematic). After each full-scale step the booster outputs GP and GN kept settling with time constants of about 5 ns once the main settling had ended, and chain_step at ss_hot (schematic) read a settle figure of 0.567 LSB with settle_ns at 12.6 ns. The ota_step bench, which holds the OTA alone in the flip-around configuration with bootstrapped hold switches and about 1.05 pF of effective load, showed the same creep of 0.3 to 0.4 LSB from 10 to 23 ns after each step. Moving the booster crossing moved the tail: 160 fF on each booster gave a plain slow doublet of 1.7 LSB at 6 ns that decayed with about 8 ns, and a step of 8 LSB left no tail, because the doublet scales with the change of the booster output levels over the output range (about 22 mV on GP).

The boosters now cross at 89 MHz (pmos, 72 degrees) and 97 MHz (nmos, 83 degrees) at ss_hot, so that their doublets decay with about 2 ns and are gone before the settle window opens. Each pair runs at about 9 to 10 uA a side with shorter devices, the followers at 20 uA, and the compensation is 60 fF on GP and 120 fF on GN. Two limits bound the choice. Booster crossings near the 250 to 300 MHz crossing of the unity-gain loop cost up to 15 degrees of pm_unity (44.6 degrees at tt with no compensation at all). A short pmos booster mirror (2.5u by 1u) left ota_gain_top at 51.6 dB at ss_hot, while a wide long one (2.5u by 2u at 6 uA) had its pole near the booster crossing and rang, so that chain_step at ss_hot read 0.99 LSB. The mirror is now narrow and long (1.25u by 2u), which keeps its pole near 300 MHz and the gain at VOUT = 0.8 V.

| Figure (schematic unless noted) | Before | After |
|---|---|---|
| settle, chain_step at ss_hot | 0.567 LSB | 0.284 LSB |
| settle_ns, chain_step at ss_hot | 12.6 ns | 10.8 ns |
| settle, chain_step at ss_hot, extracted ota | | 0.440 LSB (settle_ns 11.8 ns) |
| settle, ota_step at ss_hot (schematic, extracted) | 0.40 LSB | 0.047, 0.100 LSB |
| ota_gain_mid, worst corner (ss_hot) | 69.4 dB | 68.0 dB (extracted 68.0 dB) |
| ota_gain_top, worst corner (ss_hot) | 54.3 dB | 54.6 dB |
| pm_hold, loop, worst corner (ss_cold) | 70.7 deg | 64.6 deg |
| pm_unity, loop, worst corner (tt) | 60.1 deg | 52.7 deg |
| ota_restart, ota_ac, worst corner | 63.2 ns (ff_hot) | 59.9 ns (ss_hot) |
| OTA supply current at tt, ota_gain | 0.70 mA | 0.78 mA |

## Power-down copy of ota_ac needed the transient fallback

At ss_cold the operating point of ota_ac was found only by ngspice's transient fallback. The deck without its power-down copy converged, because in power-down every node of that copy but its supplies, PD, PDB, IBIAS and VBP is held only by leakage. The copy now powers down at 5 ns, after the operating point. restart_ns is 3.4 to 5.3 ns shorter than with PD held from t = 0, against its limit of 400 ns (ota_ac at the four corners, schematic).

## Layout

The drawn cell (layout/ota.py) places the devices in an nmos row and a pmos row around two bands of Metal2 tracks, with a Metal3 wire from every pad to its track and Metal4 joins between the bands. These faults were found on the way to a clean DRC and LVS and a settled extracted cell.

- The top-plate wires of the booster capacitors were 1.4 um of TopMetal1 against the 1.64 um of TM1.a. They are 1.7 um wide.
- The Metal5 wire from a capacitor's top plate stopped short of a track above it, which split GP and GN in LVS. It now spans from the plate to the track.
- With the bias resistors moved under the nmos row, the wires from both resistors' ends crossed and shorted VBPC to VBNC, and VBP lost its resistor because the resistor ends were planned after the joins. Each end now has its own lane and its own Metal4 riser at the left edge, planned before the joins.
- The first drawing settled badly: ota_step at ss_hot read 2.23 LSB on the extracted cell and chain_step at tt (extracted ota) 0.674 LSB, with ringing of about 8 ns period. Dropping the extracted capacitance of one group of nets at a time showed the follower outputs LP and LN (35 to 55 fF of wiring each) as the main cause, then F1 and F2 (120 fF each, with 25 fF between them at a track pitch of 0.6 um). The booster followers now sit under their pairs in aligned blocks, the input pair, cascodes and nmos mirror share the first block, the track pitch is 1.2 um, and the followers run at 20 uA. ota_step at ss_hot then reads 0.100 LSB on the extracted cell.
- The drawn cell couples OUT to INN by 0.93 fF of wiring (Cw26 of the extracted netlist), and the drawn sdh_network adds 3.76 fF between VOUT and INN. Together they are 1.2 % of the 0.4 pF flip-around capacitor, the share of the previous level that each hold of the extracted core keeps (doc/failures/chain.md). With both capacitors deleted from the extracted netlist of chain_step at tt (plain ngspice on the deck of the extracted sign-off run, nothing else changed), memory_lsb fell from 4.35 to 1.57 LSB and level_err_mv from 8.0 to 3.6 mV. The OUT and INN wires are to be shielded from each other in both cells.

## Inner-device probe voided ota_ac on the extracted cell

ota_ac printed the input pair's transconductance from @n.xhv.xota.xm2.nsg13_lv_nmos[gm]. The extracted netlist renumbers its devices, so with ota extracted that line was an ngspice error, which voids the whole run, and ota_restart had no value although the deck went on to print restart_ns. The probe is removed. restart_ns never used it: it is the time from the release of PD until the supply current of the power-down copy, the current through its own source vddp, last enters a band of 2 % around its final value. On that copy the supply current and OUT are back at their final values about 60 ns after the release at ss_hot, on the schematic and on the extracted cell alike.

| Corner | restart_ns, schematic | restart_ns, extracted |
|---|---|---|
| tt | 54.4 | 58.1 |
| ss_cold | 56.2 | 60.4 |
| ss_hot | 59.9 | 64.3 |
| ff_hot | 55.6 | 57.9 |

(ota_ac, `signoff sim` at each corner, --schematic and with the layout keys.) The schematic figure at ss_hot is the 59.9 ns of the booster table above, since the measurement itself did not change.
