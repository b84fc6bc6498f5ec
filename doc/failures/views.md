# views failures

## The first hold after the wake holds no code

The first hold after UG falls was meant to be valid already, because both capacitors sampled the ladder in unity gain. The transistors disagree. In the wake bench at tt (`signoff sim signoff/bonhold.toml wake --corner tt --samples 0 --out build/views/wake`, four cells extracted), UG falls at 805.1 ns with code 48 on D. VOUT then holds 0.4218 V from 810 ns to the next edge, where code 48 is 0.4750 V. From 830.1 ns VOUT holds 0.7118 V for code 200 (ideal 0.7125 V), and it stays right after that. The second wake shows the same thing: the hold from 2005.1 ns is 0.658 V for code 200 (ideal 0.7125 V), and the holds of code 30 after it are right. Both errors are about -53 mV (-34 LSB), although the ladder-to-VCM difference is -325 mV in the first wake and -88 mV in the second. So the error is a fixed charge, not a gain. It fits the unity-gain switch: it opens into INN as that branch starts to hold, and the branch keeps the charge until it samples again.

The first model held the code in that sample too, and the co-simulation counted 2 disagreements on the wake bench at tt (the two holds above). READY rises one CLK period later, so the macro never flags the bad hold as valid. The model now gives VOUT = NaN for the first hold after UG falls, and the comparison counts such a hold as unclaimed while the model's READY is low (cosim_unclaimed = 2 on the wake at tt). A NaN while READY is high still disagrees. If the circuit is changed so that the first hold is valid, the model should hold the code there again, and then cosim_unclaimed should be 0.

## Held codes read against their absolute levels

On chain_seq at tt the held levels lie 0.27 to 0.55 LSB below their codes (the chain's offset, held_err_mv = 0.855). Read by the nearest LSB with no correction, 9 of the 34 holds read one code low. The offset row judges the offset, up to 10 mV (6.4 LSB). The comparison therefore takes off the median difference over the holds that both the model and the transistors hold, before it rounds. The residuals are then -0.12 to +0.16 LSB on chain_seq and -0.10 to +0.10 LSB on the wake. Taking the median rather than the mean means a single wrong code does not move the reading of the others. The synthetic case with one hold one LSB high counts exactly 1.

## $isunknown in Icarus 13

In Icarus 13, `$isunknown({CLAMP, UG})` returns 1 for known values, for example CLAMP = 0 and UG = 1. A three-line module shows the same for any two-bit concatenation. With it, the model gave VOUT = NaN at each change of CLAMP or UG until the next CLK edge re-evaluated it. The model tests for an unknown with `(^x) === 1'bx` instead.

## A PD held high from time 0

The sequencer resets on a rising edge of PD. In Icarus, a PD that is already 1 at time 0 (a variable's initialiser) gives no such edge, so READY stayed X until the first gated clock edge happened to reset it. The model feeds the sequencer a copy of PD that goes from X to PD's value at #0, and it forces READY low while PD is high. The transistors start from an operating point at PD high, with READY low.

## An inner net's label in a LEF abstract

clkgen labels its inner net CKN on Metal4, beside its ports. With one PIN for every label, signoff's lef check failed clkgen's pins on "PIN CKN is no port of the schematic". write_lef.py takes `--schematic cells/CELL.spice`: only the `.subckt` ports become pins, and any other labelled metal goes under OBS.

## The second hold before READY, and the branches' offsets, on the drawn macro

The first whole sign-off run on the extracted macro (`signoff run signoff/bonhold.toml`, commit 350c83c) failed cosim_wake at ss_cold (1) and ff_hot (3). At ss_cold the hold from 830.1 ns, the second after UG falls and still before READY, read 194.35 LSB for code 200: the branch that held the unity-gain switch's charge one sample earlier has not settled yet. At ff_hot code 200 read 199.91 LSB in one branch and 200.47 LSB in the other, and with the median offset of both branches (0.44 LSB) taken off, the lower branch read 199.

Fix: the model gives NaN for both holds between UG falling and READY rising, which is what READY promises, and the comparison fits one gain and an offset for each branch before it rounds. On the folders of that run the four wakes then compare 8 codes each, leave 4 unclaimed and agree (branch offsets -0.27 to -0.56 LSB apart, gain 0.9989 to 0.9995), and chain_seq agrees on its 34 codes.
