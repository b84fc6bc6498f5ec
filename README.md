# bonhold

bonhold is an 8-bit, 40 MS/s voltage DAC hard macro for IHP SG13G2 that drives one activation input of an analog multiply-accumulate array. An R-2R ladder converts each code, and a stray-insensitive double-sampling sample-delay-hold buffer (one OTA, two flip-around capacitors and continuous-time feedback capacitors for the non-overlap gaps, after Rijns and Wallinga, "Stray-Insensitive Sample-Delay-Hold Buffers for High-Frequency Switched-Capacitor Filters", section III) holds each code flat for its whole 25 ns sample, one sample after it arrived. A transistor-level clock generator makes the non-overlapping phases, and a SystemVerilog sequencer runs the wake-up from power-down. The output spans 0.4 to 0.8 V into 0.5 pF (1 LSB = 1.5625 mV) from a 1.2 V supply.

```
 D[7:0] ──► r2r_dac (code delay, legs) ──VLAD──► sdh_network ──INN──► ota ──► VOUT (0.5 pF)
 VREFH, VREFL ─┘                          VCM ─┘    ▲  └──────── VOUT ◄──────┘
                                                    │ switch drives
 CLK ──► clkgen ────────────────────────────────────┘
 PD ───► seq (UG, READY) ──► clkgen          PD ──► ota, r2r_dac, sdh_network, clkgen
 IBIAS ─► ota bias mirror
```

## Results

The table below is the first cut's (schematic, from its clean-clone CI run). ota and sdh_network are now drawn (layout/ota.py, layout/sdh_network.py, pictures in doc/layout_ota.png and doc/layout_sdh_network.png) and pass DRC and LVS in `signoff run signoff/bonhold_core.toml`, and signoff/bonhold.toml simulates both extracted. The first sign-off run with the extracted core (`signoff run signoff/bonhold.toml` in the work tree after the merge, extracted ota and sdh_network, the other blocks schematic) gave, at the four corners: settle 0.12 to 0.48 LSB (worst ss_hot), level error 7.0 to 8.7 mV, overshoot of the mid-range step 4.2 to 6.8 %, memory 3.9 to 4.8 LSB (missed), and glitch 21.8 to 25.2 mV over 30 samples at tt (missed). Every miss of that run stands in signoff/pending with its figure. The model is not built yet.

| Row | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| function_typ, held error of 32 pseudo-random codes | at most 10 mV | 5.57 mV | (tt only) | chain_seq |
| function_corners, held error of the step pattern | at most 10 mV | 6.25 mV | 8.23 mV at ff_hot | chain_step |
| settle, error from 12 ns to the end of the hold | at most 0.5 LSB | 0.13 LSB | 0.57 LSB at ss_hot (missed) | chain_step |
| power at 40 MS/s | at most 2.5 mW | 0.93 mW | (tt only) | chain_step |
| pm_hold, OTA phase margin in hold | at least 60 deg | 73.9 deg | 70.7 deg at ss_cold | loop |
| pm_unity, unity-gain phase margin | at least 45 deg | 60.1 deg | 60.1 deg at tt | loop |
| wake, release to READY and VOUT within 1 LSB | at most 1.5 us | 0.76 us | 0.76 us at ss_hot | wake |
| offset, mean and 3 sigma over 30 samples | within 10 mV | -6.2 to +5.8 mV | (tt only) | midscale |
| f20, 20 MHz component, 30 samples | at most 3 mV (stretch 1 mV) | 2.53 mV worst sample | (tt only) | midscale |
| pd_current, stretch | at most 5 uA at ff_hot | (ff_hot only) | 7.8 uA at ff_hot (stretch, missed) | wake |
| inl, model | at most 0.75 LSB | not built yet | | model |
| model_agree | at most 0.8 mV | not built yet | | ramp16 |
| sequencer bench failures | 0 | 0 | | seq_tb |
| sequencer outputs unknown after reset | 0 | 0 | | seq_reset |
| routing violations of the stock flow | 0 | 0 | | seq_flow |
| slack at the slow and fast library corners, 5 % derate | at least 0 ns | 0.59 ns and 0.10 ns | | seq_flow |

The full table of the last sign-off run, with every corner and the project's own block rows, is written by `signoff run` to build/signoff/bonhold/spec/table.md. Rows not met stand in signoff/pending with their figure and reason.

## Known limits of this cut

VOUT shows a glitch of about 22 to 25 mV after each CLK edge on the extracted core (64 mV in the first cut), from the kick of the INN and hold switches in the non-overlap gap. The held level after 12 ns is flat within the settle row at tt, but it carries a few millivolts that depend on the previous code (doc/failures/chain.md). Settling is missed at ss_hot, and the sampling time constant is 2 % over its 2 ns budget at the slow corners. Both stand in signoff/pending.

![VOUT of chain_seq at tt](doc/chain_seq_tt.png)

## Ports

| Pin | Direction | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V) | core and switch drivers |
| VREFH, VREFL | input | 0.8 V, 0.4 V | ladder references |
| VCM | input | 0.8 V | OTA input common mode and sampling reference |
| IBIAS | input | 20 uA into the pin | OTA bias, shunted to VSS in power-down |
| CLK | input | 20 MHz, 50 % | high is phase 1, low is phase 2 |
| D0 to D7 | input | CMOS | code, may change 0 to 5 ns after each CLK edge |
| PD | input | CMOS, high is power-down | asserted asynchronously, released through a synchroniser |
| READY | output | CMOS | high once VOUT is valid |
| VOUT | output | 0.4 to 0.8 V | held output, 0.5 pF load |

## Using it

The project needs the IHP SG13G2 kit under $PDK_ROOT, ngspice, Yosys (with read_slang), Icarus Verilog, OpenROAD with its flow scripts under $FLOW_HOME, Python 3 with pytest, and the sign-off command `signoff`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in signoff/pending.

On a fresh machine these two commands do all the set-up:

    make chain    # builds the sequencer netlist and runs chain_step and chain_seq at tt, printing their figures
    make test     # installs the Python test packages and runs the project's own tests

`make signoff` runs the whole sign-off of signoff/bonhold.toml, `make layout` draws the core into build/layout, `make crossings` runs each block's shortest bench at the crossings of the ranges (outside CI), and .ci/run is what CI runs.

| Folder | Contents |
|---|---|
| cells/ | one hand-written subcircuit a block, and the top netlist bonhold.spice |
| benches/ | ngspice decks, their shared fixture and stimulus patterns |
| layout/ | one gdstk script a drawn cell, the shared device module and the picture script |
| rtl/, tb/, flow/ | the sequencer, its Icarus benches and its stock-flow configuration |
| scripts/ | sizing tables, waveform measurements, synthesis to SPICE, pattern and plot generators |
| signoff/ | the configuration, its copy of the locked limits, and the pending list |
| tests/ | pytest tests, test cases and planted faults |
| doc/ | design review, results, CPU times, failure notes and plots |
