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

The datasheet, doc/datasheet.rst, gives every row of the specification and of the project with its minimum, typical and maximum over the corners and samples, its source and its run, with the typical curves, the timing, the power-down current by block and the layout. scripts/datasheet.py writes it from the build of a whole sign-off run (`make datasheet`). The table below holds the specification's rows from the same run: `signoff run signoff/bonhold.toml` in .ci/run on a clean clone of commit 1176582. ota and sdh_network are simulated from their extracted layouts, r2r_dac, clkgen and the sequencer's standard cells from their schematics, and inl from the Python model.

| Row | Limit | tt | Worst | Bench | Source |
|---|---|---|---|---|---|
| settle, error from 12 ns to the end of the hold | at most 0.5 LSB | 0.084 LSB | 0.323 LSB at ss_hot | chain_step | extracted |
| function_typ, 32 pseudo-random codes | at most 10 mV | 1.31 mV | (tt only) | chain_seq | extracted |
| function_corners, step pattern | at most 10 mV | 1.26 mV | 1.97 mV at ss_cold | chain_step | extracted |
| inl, 20 mismatch samples at each corner | at most 0.75 LSB | 0.20 to 0.35 LSB | 0.35 LSB at tt | model | model |
| model_agree, 16-code ramp | at most 0.8 mV | 0.137 mV | (tt only) | ramp16 | model and extracted |
| offset, 3 sigma over 30 samples | within 10 mV | -6.94 to +4.95 mV | (tt only) | midscale | extracted |
| f20, 30 samples | at most 3 mV (stretch 1 mV) | 0.03 to 1.17 mV | (tt only), stretch missed | midscale | extracted |
| pm_hold | at least 60 deg | 65.9 deg | 63.5 deg at ss_cold | loop | extracted |
| pm_unity | at least 45 deg | 49.8 deg | 49.8 deg at tt | loop | extracted |
| wake | at most 1.5 us | 0.753 us | 0.754 us at ss_cold | wake | extracted |
| power at 40 MS/s | at most 2.5 mW | 1.04 mW | (tt only) | chain_step | extracted |
| pd_current, stretch | at most 5 uA at ff_hot | | 6.29 uA at ff_hot, stretch missed | wake | extracted |
| sequencer bench, reset test, flow violations | 0 | 0, 0, 0 | | seq_tb, seq_reset, seq_flow | RTL, routed cells |
| slack at the slow and fast corners, 5 % derate | at least 0 ns | 0.61 and 0.11 ns | | seq_flow | routed cells |

Of the project's own rows, memory is now met at every corner (0.11 to 0.17 LSB, chain_step), after the spine of sdh_network was redrawn so that INN and VOUT no longer cross (0.29 to 0.075 fF) and branch B's plate wires left the channels beside branch A (doc/failures/layout.md). glitch (27.8 to 30.6 mV against 10, midscale, 30 samples) and sw_tau_samp (2.05 ns at ss_cold, 2.08 ns at ss_hot against 2 ns, sdh_static) stay in signoff/pending with their recorded attempts.

The Python model (doc/model.rst) takes its parameters from block runs at each corner and sample and agrees with the whole chain within 0.14 mV at tt. It explains the previous-code memory by the capacitances that are never reset, and the spread of the 20 MHz component by the branches' charges. In power-down clkgen parks the buffer in its unity-gain state (R15) and only the sequencer's synchroniser and clock gate see CLK (R8); the power-down current is 6.29 uA at ff_hot, down from 8.60 uA (doc/pd_current.rst). A chain run that starts from PD high gives the figures of chain_step within 0.01 LSB (doc/chain_from_power_down.rst).

## Known limits of this cut

VOUT shows a glitch of 28 to 31 mV after each CLK edge on the extracted core (16 mV on the schematic at tt), from the gate charge of the large switches on the amplifier plates and of the bootstrapped switches on the floating plate pairs (doc/failures/sdh_network.md). The held level from 12 ns on is flat within the settle row at every corner. The sampling time constant is 3 to 4 % over its 2 ns budget at the slow corners. Both stand in signoff/pending. The power-down current misses its stretch row by 1.3 uA. CI takes 86 minutes against its 30-minute aim, mostly for the 160 model runs of inl and its fault; this stands in signoff/pending as ci_time (doc/cpu_time.rst).

The .ci/run of the results above ended green (exit 0, 5156 s, HOME unset): signoff/bonhold.toml gave SIGNOFF OPEN with 30 of its 32 spec items passed and glitch and sw_tau_samp failing only as their pending rows, all three of its faults caught (clkgen_late_early_phase, seq_one_stage_sync, r2r_msb_leg_length), and signoff/bonhold_core.toml gave SIGNOFF PASS with its fault caught.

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

`make signoff` runs the whole sign-off of signoff/bonhold.toml, `make layout` draws the core into build/layout, `make crossings` runs each block's shortest bench at the crossings of the ranges (outside CI), `make pd-breakdown` prints the power-down current of each block and supply pin at ff_hot (outside CI, from benches/pd.toml), `make chain-from-pd` runs the step pattern of chain_step at tt after a wake from PD high (outside CI, recorded in doc/chain_from_power_down.rst), and .ci/run is what CI runs.

| Folder | Contents |
|---|---|
| cells/ | one hand-written subcircuit a block, and the top netlist bonhold.spice |
| benches/ | ngspice decks, their shared fixture and stimulus patterns |
| layout/ | one gdstk script a drawn cell, the shared device module and the picture script |
| rtl/, tb/, flow/ | the sequencer, its Icarus benches and its stock-flow configuration |
| scripts/ | sizing tables, waveform measurements, synthesis to SPICE, pattern and plot generators |
| signoff/ | the configuration, its copy of the locked limits, and the pending list |
| tests/ | pytest tests, test cases and planted faults |
| model/ | the Python model, its block decks and the commands of the model and ramp16 benches |
| doc/ | datasheet, model, design review, CPU times, power-down current, failure notes and plots |
