# bonhold

bonhold is an 8-bit, 40 MS/s voltage DAC hard macro for IHP SG13G2 that drives one activation input of an analog multiply-accumulate array. An R-2R ladder converts each code, and a stray-insensitive double-sampling sample-delay-hold buffer (one OTA, two flip-around capacitors and continuous-time feedback capacitors for the non-overlap gaps, after Rijns and Wallinga, "Stray-Insensitive Sample-Delay-Hold Buffers for High-Frequency Switched-Capacitor Filters", section III) holds each code flat for its whole 25 ns sample, one sample after it arrived. A transistor-level clock generator makes the non-overlapping phases, and a SystemVerilog sequencer runs the wake-up from power-down. The output spans 0.4 to 0.8 V into 0.5 pF (1 LSB = 1.5625 mV) from a 1.2 V supply.

```
 D[7:0] ──► r2r_dac (code delay, legs) ──VLAD──► sdh_network ──INN──► ota ──► VOUT (0.5 pF)
 VREFH, VREFL ─┘                          VCM ─┘    ▲  └──────── VOUT ◄──────┘
                                                    │ switch drives
 CLK ──► clkgen ────────────────────────────────────┘
 PD ───► seq (UG, READY, CLAMP) ──► clkgen   PD ──► ota, r2r_dac, clkgen   CLAMP ──► sdh_network
 IBIAS ─► ota bias mirror
```

## Results

The datasheet, doc/datasheet.rst, gives every row of the specification and of the project with its minimum, typical and maximum over the corners and samples, its source and its run, with the typical curves, the timing, the power-down current by block and the layout. scripts/datasheet.py writes it from the build of a whole sign-off run (`make datasheet`). The table below holds the specification's rows from the same run: `signoff run signoff/bonhold.toml` in .ci/run on a clean clone of commit 67eebbb. All four analog cells, r2r_dac, ota, sdh_network and clkgen, are simulated from their extracted layouts (Magic's extraction with the parallel fingers merged, scripts/merge_fingers.py), the sequencer from the kit's standard-cell netlists, and inl from the Python model. The wires between the blocks are still the estimates of cells/bonhold.spice, until the macro is drawn.

| Row | Limit | tt | Worst | Bench | Source |
|---|---|---|---|---|---|
| settle, error from 12 ns to the end of the hold | at most 0.5 LSB | 0.059 LSB | 0.299 LSB at ss_hot | chain_step | extracted |
| function_typ, 32 pseudo-random codes | at most 10 mV | 0.86 mV | (tt only) | chain_seq | extracted |
| function_corners, step pattern | at most 10 mV | 0.84 mV | 1.46 mV at ss_cold | chain_step | extracted |
| inl, 20 mismatch samples at each corner | at most 0.75 LSB | 0.19 to 0.38 LSB | 0.38 LSB at tt | model | model |
| model_agree, 16-code ramp | at most 0.8 mV | 0.114 mV | (tt only) | ramp16 | model and extracted |
| offset, 3 sigma over 30 samples | within 10 mV | -5.02 to +3.67 mV | (tt only) | midscale | extracted |
| f20, 30 samples | at most 3 mV (stretch 1 mV) | 0.02 to 2.19 mV | (tt only), stretch missed | midscale | extracted |
| pm_hold | at least 60 deg | 66.3 deg | 64.0 deg at ss_cold | loop | extracted |
| pm_unity | at least 45 deg | 51.5 deg | 51.5 deg at tt | loop | extracted |
| wake | at most 1.5 us | 0.753 us | 0.757 us at ss_cold | wake | extracted |
| power at 40 MS/s | at most 2.5 mW | 1.04 mW | (tt only) | chain_step | extracted |
| pd_current, stretch | at most 5 uA at ff_hot | | 6.44 uA at ff_hot, stretch missed | wake | extracted |
| sequencer bench, reset test, flow violations | 0 | 0, 0, 0 | | seq_tb, seq_reset, seq_flow | RTL, routed cells |
| slack at the slow and fast corners, 5 % derate | at least 0 ns | 0.61 and 0.11 ns | | seq_flow | routed cells |

Of the project's own rows, memory (0.12 to 0.19 LSB), clk_gap (0.307 ns at ff_hot against 0.3), clk_vcm_lead, code_delay_margin (0.64 ns at ff_hot against 0.5), step_overshoot (3.3 to 4.3 %) and the rest are met at every corner with the four cells extracted. wake_vout_min and wake_vout_max hold VOUT within 0.374 to 0.841 V from each release to READY at every corner, since PD sets UG and the sequencer's CLAMP keeps VOUT on VREFL until the release has passed the synchroniser (0.21 to 0.96 V before; doc/failures/seq.md). inl_nominal, the model's INL of the nominal circuit, is 0.11 to 0.19 LSB. glitch (27.8 to 33.1 mV against 10, midscale, 30 samples) and sw_tau_samp (2.04 ns at ss_cold, 2.07 ns at ss_hot against 2 ns, sdh_static) stay in signoff/pending with their recorded attempts. signoff/bonhold_core.toml judges drc, lvs and pex of the four drawn cells and one row on each alone, and passes.

The worst f20 sample rose from 1.17 mV (commit 1176582) to 2.19 mV with r2r_dac and clkgen drawn. The model's 20 samples at tt grew with it, to an rms f20 of 1.15 mV and a worst sample of 2.34 mV against 1.09 and 2.19 mV from the 30 transistor samples, so the spread is still that of the branches' charges that the model holds (doc/model.rst); which devices carry the larger spread was not isolated. The limit of 3 mV is met and the 1 mV stretch is missed.

The Python model (doc/model.rst) takes its parameters from block runs at each corner and sample and agrees with the whole chain within 0.114 mV at tt. It explains the previous-code memory by the capacitances that are never reset, and the spread of the 20 MHz component by the branches' charges. In power-down clkgen parks the buffer in its unity-gain state (R15) and only the sequencer's synchroniser and clock gate see CLK (R8); the power-down current is 6.44 uA at ff_hot, down from 8.60 uA before the clock gate (doc/pd_current.rst). A chain run that starts from PD high gives the figures of chain_step within 0.009 LSB of memory and 0.002 mV of level error, with the four cells extracted (`make chain-from-pd` on commit 67eebbb, doc/chain_from_power_down.rst).

## Known limits of this cut

VOUT shows a glitch of 28 to 33 mV after each CLK edge with the four cells extracted (16 mV on the schematic at tt), from the gate charge of the large switches on the amplifier plates and of the bootstrapped switches on the floating plate pairs (doc/failures/sdh_network.md). The held level from 12 ns on is flat within the settle row at every corner. The sampling time constant is 3 to 4 % over its 2 ns budget at the slow corners. Both stand in signoff/pending. The power-down current misses its stretch row by 1.4 uA. The macro is not drawn yet, so the wires between the blocks are estimates, and there is no LEF, Liberty or behavioural view (signoff/pending, macro).

The .ci/run of the results above ended green in 1269 s (21 minutes, exit 0, HOME unset, nothing else running), within CI's 30-minute aim: signoff/bonhold.toml gave SIGNOFF OPEN with 33 of its 35 spec items passed and glitch and sw_tau_samp failing only as their pending rows, all three of its faults caught (clkgen_late_early_phase on clkgen redrawn and extracted, seq_one_stage_sync, r2r_msb_leg_length on inl_nominal with r2r_dac redrawn and extracted), and signoff/bonhold_core.toml gave SIGNOFF PASS with its fault caught (doc/cpu_time.rst gives the seconds of each part).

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

The project needs the IHP SG13G2 kit under $PDK_ROOT, ngspice, Yosys (with read_slang), Icarus Verilog, OpenROAD with its flow scripts under $FLOW_HOME, Magic, Netgen, KLayout with its Python module ($PYTHON_EXE), Python 3, and the sign-off command `signoff`. make installs pytest, and gdstk into the Python that carries KLayout's module. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in signoff/pending.

On a fresh machine these two commands do all the set-up:

    make chain    # draws and extracts the four analog cells, builds the sequencer netlist, runs chain_step and chain_seq at tt
    make test     # installs the Python test packages and runs the project's own tests

Both were run on a fresh clone of commit ac08437 with HOME unset and gdstk not installed: `make chain` installed gdstk, drew and extracted the four cells, built the sequencer and ran both benches in 434 s with exit 0 (chain_step at tt: settle 0.059 LSB, memory 0.120 LSB, level error 0.84 mV, power 1.04 mW; chain_seq: 0.86 mV, the figures of the .ci/run above), and `make test` then passed its 103 tests.

`make signoff` runs the whole sign-off of signoff/bonhold.toml, `make layout` draws the four analog cells into build/layout, `make merged` extracts them and merges Magic's parallel fingers into build/merged, `make crossings` runs each block's shortest bench at the crossings of the ranges (outside CI), `make pd-breakdown` prints the power-down current of each block and supply pin at ff_hot (outside CI, from benches/pd.toml), `make chain-from-pd` runs the step pattern of chain_step at tt after a wake from PD high (outside CI, recorded in doc/chain_from_power_down.rst), and .ci/run is what CI runs.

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
