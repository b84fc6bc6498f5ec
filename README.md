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

The figures below come from `signoff run signoff/bonhold.toml` on the merged tree (work tree, SIGNOFF OPEN, 1749 s of wall time). ota and sdh_network are simulated from their extracted layouts, and r2r_dac, clkgen and the sequencer's standard-cell netlist from their schematics. Every row of a chain bench therefore sees the drawn core. The margin is taken at the worst corner.

| Row | Limit | tt | Worst corner | Margin | Bench |
|---|---|---|---|---|---|
| function_typ, held error of 32 pseudo-random codes | at most 10 mV | 1.92 mV | (tt only) | 8.08 mV | chain_seq |
| function_corners, held error of the step pattern | at most 10 mV | 2.21 mV | 2.79 mV at ss_cold | 7.21 mV | chain_step |
| settle, error from 12 ns to the end of the hold | at most 0.5 LSB | 0.086 LSB | 0.317 LSB at ss_hot | 0.183 LSB | chain_step |
| power at 40 MS/s | at most 2.5 mW | 1.04 mW | (tt only) | 1.46 mW | chain_step |
| pm_hold, OTA phase margin in hold | at least 60 deg | 65.9 deg | 63.5 deg at ss_cold | 3.5 deg | loop |
| pm_unity, unity-gain phase margin | at least 45 deg | 49.8 deg | 49.8 deg at tt | 4.8 deg | loop |
| wake, release to READY and VOUT within 1 LSB | at most 1.5 us | 0.753 us | 0.753 us at ss_hot (rerun, see below) | 0.75 us | wake |
| offset, mean and 3 sigma over 30 samples | within 10 mV | -6.46 to +5.31 mV | (tt only) | 3.54 mV | midscale |
| f20, 20 MHz component, 30 samples | at most 3 mV (stretch 1 mV) | 1.25 mV worst sample | (tt only) | 1.75 mV, stretch missed | midscale |
| pd_current, stretch | at most 5 uA at ff_hot | (ff_hot only) | 8.60 uA at ff_hot | stretch missed | wake |
| inl, model | at most 0.75 LSB | not built yet | | | model |
| model_agree | at most 0.8 mV | not built yet | | | ramp16 |
| sequencer bench failures, reset unknowns, flow violations | 0 | 0, 0, 0 | | | seq_tb, seq_reset, seq_flow |
| slack at the slow and fast library corners, 5 % derate | at least 0 ns | 0.59 ns and 0.10 ns | | 0.10 ns | seq_flow |

The project's own rows from the design review, from the same run:

| Row | Limit | tt | Worst corner | Margin | Bench |
|---|---|---|---|---|---|
| glitch, VOUT from its held level at a constant code, 30 samples | at most 10 mV | 27.6 to 31.8 mV | (tt only) | missed by 21.8 mV | midscale |
| memory, one code reached from different previous codes | at most 0.5 LSB | 0.68 LSB | 0.81 LSB at ff_hot | missed by 0.31 LSB (0.50 LSB at ff_hot after the array change, see below) | chain_step |
| step_overshoot, mid-range step | at most 9 % | 4.24 % | 5.29 % at ss_cold | 3.7 % | chain_step |
| sw_hold_ron, hold loop over 0.4 to 0.8 V | at most 500 ohm | 284 ohm | 413 ohm at ss_cold | 87 ohm | sdh_static |
| sw_tau_samp, sampling time constant | at most 2 ns | 1.70 ns | 2.09 ns at ss_hot | missed by 0.09 ns | sdh_static |
| sw_unity_ron, unity-gain switch at VCM | at most 400 ohm | 254 ohm | 329 ohm at ss_cold | 71 ohm | sdh_static |
| ota_gain_mid, at VOUT = 0.6 V | at least 66 dB | 73.3 dB | 68.7 dB at ss_hot | 2.7 dB | ota_gain |
| ota_gain_top, at VOUT = 0.8 V | at least 54 dB | 71.5 dB | 54.7 dB at ss_hot | 0.7 dB | ota_gain |
| ota_restart, bias restart from power-down | at most 400 ns | 57.4 ns | 63.5 ns at ss_hot | 337 ns | ota_ac |
| clk_gap, non-overlap gap | at least 0.3 ns | 0.375 ns | 0.321 ns at ff_hot | 0.021 ns | clkgen_timing |
| clk_edge_to_hold | at most 1.7 ns | 1.05 ns | 1.62 ns at ss_hot | 0.08 ns | clkgen_timing |
| clk_early_lead and clk_vcm_lead | at least 0 ns | 0.106 ns | 0.076 ns at ff_hot | 0.076 ns | clkgen_timing |
| ladder_switch_inl, leg switches alone | at most 0.25 LSB | 0.185 LSB | 0.185 LSB at tt | 0.065 LSB | r2r_dc |
| ladder_msb_match | at most 7.5 ohm | 4.50 ohm | 4.50 ohm at tt | 3.0 ohm | r2r_dc |
| code_delay_margin | at least 0.5 ns | 0.685 ns | 0.611 ns at ff_hot | 0.111 ns | r2r_delay |

In that run wake gave no value at ss_hot, because two time points of its waveform were written with the same seven-digit time. The chain benches now write ten digits, and a rerun of wake at ss_hot alone (`signoff sim signoff/bonhold.toml wake --corner ss_hot`, extracted core) gave 0.753 us. After that run both rows of the capacitor array were made ABBA, so that no unit faces one of the other branch across the row gap. chain_step on the redrawn core (`signoff sim signoff/bonhold.toml chain_step` at each corner, extracted, no mismatch) gives a memory of 0.40 LSB at tt, 0.39 at ss_cold, 0.43 at ss_hot and 0.50 at ff_hot, which misses the row by 0.002 LSB, with settle, level error and overshoot within their rows (doc/failures/layout.md). The fault clkgen_late_early_phase is caught at every corner. `signoff run signoff/bonhold_core.toml` judges DRC, LVS and the extracted netlists of ota and sdh_network (doc/layout_ota.png, doc/layout_sdh_network.png). The crossings of the operating ranges are in doc/crossings.rst.

The full table of the last sign-off run, with every corner, is written by `signoff run` to build/signoff/bonhold/spec/table.md. Rows not met stand in signoff/pending with their figure and reason.

## Known limits of this cut

VOUT shows a glitch of 28 to 32 mV after each CLK edge on the extracted core (16 mV on the schematic at tt), from the gate charge of the large switches on the amplifier plates and of the bootstrapped switches on the floating plate pairs (doc/failures/sdh_network.md). The held level from 12 ns on is flat within the settle row at every corner, but it keeps up to 0.50 LSB of the neighbouring codes through the capacitance left between the amplifier plates and the other branch's ladder plate in the drawn array (doc/failures/layout.md). The sampling time constant is 3 to 5 % over its 2 ns budget at the slow corners. All three stand in signoff/pending.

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
