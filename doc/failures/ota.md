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

With 80 fF on each booster output, the pmos booster crossed its own loop at 33 MHz and the nmos booster at 56 MHz at ss_hot (Tian's method on the hold configuration), both below the 126 MHz crossing of the hold loop. Each full-scale step left the booster outputs GP and GN settling with time constants of about 5 ns after the main settling had ended, and VOUT followed by about 0.5 LSB from 10 to 25 ns after each edge. The ota_step bench (OTA alone in the hold configuration, with bootstrapped hold switches and about 1.05 pF of effective load) showed that the tail scaled with the booster capacitors: 160 fF gave a plain slow doublet of 1.7 LSB at 6 ns that decayed with a time constant of about 8 ns. A step of 8 LSB showed no tail, because the doublet scales with the change of the booster output levels (about 22 mV on GP across the output range).

The boosters now run at 6 uA a side (pmos booster, 40 fF) and 10 uA a side (nmos booster, 120 fF) with shorter devices, and cross at about 75 and 95 MHz at ss_hot, so their doublets have time constants of about 2 ns and are gone before the settle window opens at 12 ns. The booster output can't be made faster still: booster crossings near the 250 MHz crossing of the unity-gain loop cost up to 15 degrees of pm_unity, and a short mirror in the pmos booster left ota_gain_top at 51.6 dB at ss_hot. The pmos booster mirror keeps L = 2 um for the gain at VOUT = 0.8 V, and its 40 fF puts the booster crossing below the mirror pole; with 20 fF or less the booster rang and settle grew to 0.53 LSB in ota_step.
