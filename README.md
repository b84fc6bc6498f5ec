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

bonhold is one hard macro, 626 by 405 um (layout/bonhold.py), with the analog pins on its north edge and the digital pins on its south edge. The datasheet, doc/datasheet.rst, gives every row of the specification and of the project with its minimum, typical and maximum over the corners and samples, its source and its run, with the typical curves, the timing, the application figures and the layout. scripts/datasheet.py writes it from the build of a whole sign-off run (`make datasheet`), but on the run below it stops at the macro's row macro_area, whose place is the macro's bounding box rather than a corner, so doc/datasheet.rst still holds the .ci/run of commit 67eebbb (signoff/pending, datasheet). The table below holds the specification's rows from the same run, `signoff run signoff/bonhold.toml` in the .ci/run of commit f6715ca on a clean clone. Every chain bench simulates the drawn macro's extraction (Magic's, with the parallel fingers merged by scripts/merge_fingers.py), so the wires between the blocks and the routed sequencer are extracted too; inl comes from the Python model, whose ladder deck carries the drawn reference routes and whose buffer reads the macro's capacitances.

| Row | Limit | tt | Worst | Bench | Source |
|---|---|---|---|---|---|
| settle, error from 12 ns to the end of the hold | at most 0.5 LSB | 0.060 LSB | 0.295 LSB at ss_hot | chain_step | extracted |
| function_typ, 32 pseudo-random codes | at most 10 mV | 0.47 mV | (tt only) | chain_seq | extracted |
| function_corners, step pattern | at most 10 mV | 0.57 mV | 1.29 mV at ff_hot | chain_step | extracted |
| inl, 20 mismatch samples at each corner | at most 0.75 LSB | 0.19 to 0.39 LSB | 0.39 LSB at tt | model | model |
| model_agree, 16-code ramp | at most 0.8 mV | 0.765 mV | (tt only) | ramp16 | model and extracted |
| offset, 3 sigma over 30 samples | within 10 mV | -5.36 to +4.46 mV | (tt only) | midscale | extracted |
| f20, 30 samples | at most 3 mV (stretch 1 mV) | 0.05 to 2.92 mV | (tt only), stretch missed | midscale | extracted |
| pm_hold | at least 60 deg | 66.3 deg | 64.0 deg at ss_cold | loop | extracted |
| pm_unity | at least 45 deg | 51.5 deg | 51.5 deg at tt | loop | extracted |
| wake | at most 1.5 us | 0.754 us | 0.757 us at ss_cold | wake | extracted |
| power at 40 MS/s | at most 2.5 mW | 1.06 mW | (tt only) | chain_step | extracted |
| pd_current, stretch | at most 5 uA at ff_hot | | 10.45 uA at ff_hot, stretch missed | wake | extracted |
| sequencer bench, reset test, flow violations | 0 | 0, 0, 0 | | seq_tb, seq_reset, seq_flow | RTL, routed cells |
| slack at the slow and fast corners, 5 % derate | at least 0 ns | 0.61 and 0.11 ns | | seq_flow | routed cells |

Of the project's own rows, memory (0.16 to 0.21 LSB), clk_gap (0.307 ns at ff_hot against 0.3), clk_vcm_lead, code_delay_margin (0.64 ns at ff_hot against 0.5), step_overshoot (3.3 to 4.3 %), wake_vout_min and wake_vout_max (VOUT within 0.363 to 0.841 V from each release to READY) and the rest are met at every corner on the extracted macro. The behavioural Verilog model agrees with the transistors on every held code and READY edge of chain_seq and of the wake bench at the four corners (cosim_seq and cosim_wake, doc/views.rst). glitch (29.0 to 33.3 mV against 10, midscale, 30 samples) and sw_tau_samp (2.04 ns at ss_cold, 2.07 ns at ss_hot against 2 ns, sdh_static) stay in signoff/pending with their recorded attempts. signoff/bonhold_core.toml judges drc, lvs, pex and lef of the four drawn cells and of the macro, with one row on each alone (the macro's footprint, 253720 um2 against 260000), and passes.

Drawing the macro moved three figures. The first drawing ran INN beside VOUT, and chain_step's memory rose to 0.45 LSB at tt until INN was rerouted below VCM. Branch A's switch drives are about 90 um longer than branch B's, and f20 reached 3.17 mV until the B drives got trimmed dead-end tails that match A's load within 0.7 fF; f20 is met at 2.92 mV, but the branches' difference has a mismatch spread of about 2 mV, so the worst of 30 samples lies near the limit (doc/failures/layout.md). The routed sequencer's buffers and decap cells raise the power-down current at ff_hot from 6.44 to 10.45 uA, after its clock trees were moved to the smallest buffer (11.65 uA before). model_agree is 0.765 mV against 0.8, against 0.114 mV with the blocks joined by estimated wires. The ramp and the model's capacitances now come from the extracted macro, while the model's buffer deck still simulates the blocks without the macro's wiring between clkgen and sdh_network; that this causes the difference was not checked.

The Python model (doc/model.rst) takes its parameters from block runs at each corner and sample. It explains the previous-code memory by the capacitances that are never reset, and the spread of the 20 MHz component by the branches' charges. The reference routes (r2r_dac's combs and the macro's TopMetal2 strips) are 0.205 ohm on VREFH and 0.209 ohm on VREFL, from the drawn squares, and the model's ladder deck carries them; INL reaches its limit at about 13.7 ohm of source resistance on both references (doc/application.rst). In power-down clkgen parks the buffer in its unity-gain state (R15) and only the sequencer's synchroniser, clock gate and clock trees see CLK (R8).

## Known limits of this cut

VOUT shows a glitch of 29 to 33 mV after each CLK edge on the extracted macro (16 mV on the schematic at tt), from the gate charge of the large switches on the amplifier plates and of the bootstrapped switches on the floating plate pairs (doc/failures/sdh_network.md). The held level from 12 ns on is flat within the settle row at every corner. The sampling time constant is 3 to 4 % over its 2 ns budget at the slow corners. Both stand in signoff/pending. The power-down current misses its stretch row by 5.5 uA. The two holds between UG falling and READY rising hold no code, so VOUT is valid only once READY is high. At ff_hot the held level droops by about 8 mV/us, so CLK must run at 7.5 MHz or faster there (doc/application.rst). The Liberty view's setup, hold and recovery figures come from benches outside CI, and no check of signoff can simulate them for an analog macro (signoff/pending, liberty).

The .ci/run of the results above, on a clean clone of commit f6715ca with HOME unset, ended green in 1931 s (exit 0), over CI's 30-minute aim while two characterisation runs of the Liberty view shared the machine (ci_time, signoff/pending): signoff/bonhold.toml gave SIGNOFF OPEN with 35 of its 37 spec items passed and glitch and sw_tau_samp failing only as their pending rows, all three of its faults caught, and signoff/bonhold_core.toml gave SIGNOFF PASS (doc/cpu_time.rst).

![VOUT of chain_seq at tt](doc/chain_seq_tt.png)

![The drawn macro](doc/layout_bonhold.png)

## Ports

The analog pins leave on the north edge beside sdh_network and the ota, the digital pins on the south edge below r2r_dac and the sequencer, and VDD and VSS are two rings on Metal5 (doc/application_pins.csv gives each pin's edge, metal and centre).

| Pin | Direction | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V) | core and switch drivers |
| VREFH, VREFL | input | 0.8 V, 0.4 V | ladder references |
| VCM | input | 0.8 V | OTA input common mode and sampling reference |
| IBIAS | input | 20 uA into the pin | OTA bias, shunted to VSS in power-down |
| CLK | input | 20 MHz, 50 % | high is phase 1, low is phase 2 |
| D0 to D7 | input | CMOS | code, may change 0 to 5 ns after each CLK edge |
| PD | input | CMOS, high is power-down | must be high while VDD comes up, since it is the sequencer's only reset; asserted asynchronously, released through a synchroniser |
| READY | output | CMOS | high once VOUT is valid |
| VOUT | output | 0.4 to 0.8 V | held output, 0.5 pF load |

## Using it

The project needs the IHP SG13G2 kit under $PDK_ROOT, ngspice, Yosys (with read_slang), Icarus Verilog, OpenROAD with its flow scripts under $FLOW_HOME, Magic, Netgen, KLayout with its Python module ($PYTHON_EXE), Python 3, and the sign-off command `signoff`. make installs pytest, and gdstk into the Python that carries KLayout's module. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in signoff/pending.

On a fresh machine these two commands do all the set-up:

    make chain    # routes the sequencer, draws and extracts the four analog cells and the macro, runs chain_step and chain_seq at tt
    make test     # installs the Python test packages and runs the project's own tests

`make chain` was run on a fresh clone of commit 9a49e36 with HOME unset: it routed the sequencer with the stock flow, drew and extracted the four cells and the macro, and ran both benches on the extracted macro in 939 s with exit 0 (settle 0.060 LSB, function_typ 0.47 mV at tt), and `make test` then passed its 201 tests. gdstk was already installed there; on a fresh clone of commit ac08437, before the macro was drawn, `make chain` installed it itself. The same build steps (`make -j4 layout` and `make all`) and `make test` ran in the .ci/run below on a clean clone with HOME unset.

`make signoff` runs the whole sign-off of signoff/bonhold.toml. `make layout` routes the sequencer with the stock flow (flow/) and draws the four analog cells and the macro into build/layout, `make merged` extracts them and merges Magic's parallel fingers into build/merged, and `make views` writes the LEF abstracts into build/views. Outside CI, `make crossings` runs each block's shortest bench at the crossings of the ranges, `make pd-breakdown` prints the power-down current of each block and supply pin at ff_hot (from benches/pd.toml), `make chain-from-pd` runs the step pattern of chain_step at tt after a wake from PD high (doc/chain_from_power_down.rst), and `make inl-vs-rref`, `make slow-clock`, `make reference-charge`, `make timing-diagram` and `make pin-map` write the datasheet's application figures (doc/application.rst). .ci/run is what CI runs.

| View | Source | Built by | Judged by |
|---|---|---|---|
| GDS | layout/bonhold.py with the four cells' scripts and the flow's routed sequencer | `make layout` | signoff/bonhold_core.toml: drc, lvs, pex |
| LEF abstract | scripts/write_lef.py | `make views` | signoff/bonhold_core.toml: lef |
| Liberty | scripts/characterise.py and scripts/write_liberty.py (doc/liberty.rst) | `make liberty-char` (outside CI, results in benches/liberty_results.json), then `make liberty` | OpenSTA's read with no warning, outside CI; signoff's models checks cannot judge it (signoff/pending, liberty, doc/liberty.rst) |
| Verilog | model/bonhold.sv, with rtl/seq.sv | committed | cosim_seq and cosim_wake in signoff/bonhold.toml (doc/views.rst) |
| SPICE | cells/*.spice; the extraction in build/merged | `make merged` | every bench of signoff/bonhold.toml |

| Folder | Contents |
|---|---|
| cells/ | one hand-written subcircuit a block, and the top netlist bonhold.spice |
| benches/ | ngspice decks, their shared fixture and stimulus patterns |
| layout/ | one gdstk script a drawn cell and the macro's, the shared device module and the picture script |
| rtl/, tb/, flow/ | the sequencer, its Icarus benches and its stock-flow configuration, grid and pin constraints |
| scripts/ | sizing tables, waveform measurements, the sequencer's SPICE from the flow's DEF, the LEF and Liberty writers, the co-simulation, pattern, plot and datasheet generators |
| signoff/ | the configuration, its copy of the locked limits, and the pending list |
| tests/ | pytest tests, test cases and planted faults |
| model/ | the Python model, its block decks, the commands of the model and ramp16 benches, and the behavioural Verilog model |
| doc/ | datasheet, application figures, views, model, design review, CPU times, power-down current, failure notes and plots |
