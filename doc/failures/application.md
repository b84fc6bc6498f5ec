# Application figures

## The held level droops at slow CLK rates when hot

At ff_hot VOUT falls by about 8 mV/us in every hold, at both ends of the span, so the held level leaves 0.5 LSB of its value at 12 ns once a hold is longer than about 92 ns. `signoff sim benches/application.toml slow_clock --corner ff_hot` gave a worst drift of 0.16 LSB at 20 MHz, 0.29 at 10 MHz, 0.37 at 7.5 MHz, 0.54 at 5 MHz, 2.56 at 1 MHz and 10.2 at 0.25 MHz (15.9 mV over a 2 us hold), always downward. The datasheet therefore states 7.5 MHz as the lowest CLK rate run that holds, and about 5.4 MHz by interpolation.

A diagnostic copy of the deck at 1 MHz, ff_hot, saved the inner nets (not committed, build/application/tree/build/application/diag). In the hold of branch A VOUT fell 3.79 mV while INN and XA moved by +0.02 mV, so the OTA kept the summing node still and its charge changed. That is about 1.5 fC on the 0.4 pF flip-around capacitor, about 3 nA into INN and XA. The boosted gate of the hold switch fell by only 29 mV in the same hold (1.443 to 1.414 V at code 2, 1.811 to 1.779 V at code 253), so the switch stays on and its bootstrap is not what limits the rate. INN and the amplifier plates carry the p+ diffusions of XMIA, XMIB, the dummies XDA and XDB and the unity-gain switch XMUP1, all in wells at VDD, and the extraction gives XDB alone 21.4 um2 and 258 um of diffusion perimeter on INN. These are the likely source, but the leakage was not assigned device by device.

The same deck at 1 MHz gave +0.25 mV (0.16 LSB) at tt and -2.07 mV (1.32 LSB) at ss_hot, against -4.01 mV at ff_hot, so the droop grows with temperature and process speed, and at room temperature a 1 MHz clock holds. These two runs are diagnostics outside the fixed set of rates.

## Step ceiling of the slow-clock deck

A first cut of benches/slow_clock.sp ran with a 0.5 ns step ceiling to save time on the long holds. At 20 MHz and ff_hot it gave a worst drift of 0.321 mV and a held level of 0.795122 V, against 0.246 mV and 0.795050 V with the chain benches' 0.1 ns, in 53 s against 64 s of wall time. The difference is 0.05 LSB, so the deck keeps 0.1 ns. The 0.25 MHz run then took 709 s of ngspice's transient time, well within the 30 minutes allowed, so no rate was dropped.

## Rates fixed after two probe runs

The first plan was 20, 5, 1 and 0.25 MHz. Probe runs at 20 and 1 MHz (0.16 and 2.56 LSB) put the limit between them, so the set was fixed at 20, 10, 7.5, 5, 1 and 0.25 MHz before the recorded runs, in the row hold_drift of benches/application.toml.

## Charge drawn by the references

On the step pattern of chain_step, a sample draws up to 1.35 pC from VREFH and 2.33 pC from VREFL beyond the settled ladder current (ff_hot), where the sampling capacitor alone takes 0.4 pF times 0.4 V, 0.16 pC. VCM shows just that charge (150 to 183 fC a sample at full-scale steps) and no DC current. The rest of the references' charge comes with the code edges, most likely from the channel and overlap charge of the leg switches (the MSB PMOS is 324 um wide), whose gates swing the full supply; it was not assigned device by device. Keeping each reference's own step under 0.25 LSB with that charge needs 3.5 nF on VREFH and 6.0 nF on VREFL, which is off-chip decoupling or a reference buffer of matching speed.

## Runs made on a snapshot

The first recorded runs came from a clone of commit 7b3a7fa, with the four cells extracted, the estimated wires and the synthesised sequencer, because the shared tree changed under them while the macro was drawn. Every results file was then written again on the drawn macro (commit d39d021 and the tree that followed it, the macro extracted): `make inl-vs-rref`, `make slow-clock`, `make reference-charge`, `make timing-diagram` and `make pin-map`, each run through its own commands. On the macro the held level at ff_hot drifts as before (0.16 LSB at 20 MHz, 10.2 LSB at 0.25 MHz), the lowest rate that holds is still 7.5 MHz, and INL reaches its limit at 13.7 ohm on both references.
