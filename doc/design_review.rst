Design review
=============

The plan of bonhold was reviewed before design work by reviewers who had only the specification and the plan. They worked concrete cases through it by hand (thresholds from the kit's process data, mismatch from the model files, a numeric solve of the R-2R network) and ran no simulation. A second reading of the plan against the specification added case S1. Cases R10 to R20 come from the review of the first transistor cut, and R21 to R28 from the review of the drawn core and of the plan beyond the specification. Every finding below has a test or run. Its state is that of the whole sign-off run named in the row, the .ci/run on a clean clone of commit 67eebbb (HOME unset, exit 0, 1269 s), in which the four analog cells are simulated from Magic's extraction with the fingers merged, unless the row names another.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - At ss_cold (1.08 V, -20 C) short NMOS and PMOS both lose their gate drive between 0.47 and 0.6 V, so a transmission gate sized at typical rises to several kOhm in mid-range.
     - Blocks pm_hold, settle, inl
     - Ladder-side sampling switches are bootstrapped NMOS. The VOUT-side hold gates are plain gates of NMOS 30u/0.35u and PMOS 70u/0.15u, sized at ss_cold for the 500 ohm hold loop. The step pattern has mid-range steps.
     - sdh_static at every corner (rows sw_hold_ron, sw_tau_samp, sw_unity_ron); switch_ron.csv; chain_step with codes 48 and 112; loop at VOUT = 0.55 V.
     - The plain hold gates gave way to bootstrapped hold switches (R10). Hold loop 226 to 398 ohm (sw_hold_ron, 398 ohm at ss_cold) and unity-gain loop 197 to 329 ohm (sw_unity_ron), extracted sdh_network. sw_tau_samp 2.04 ns at ss_cold and 2.07 ns at ss_hot against 2 ns, missed and in signoff/pending (doc/failures/layout.md).
   * - R2
     - NMOS and PMOS leg switches matched at typical diverge at the corners and give 0.5 to 1.7 LSB of INL from the switches alone.
     - Blocks inl
     - Leg switches scale by two from leg to leg with a termination dummy equal to the LSB leg, so every ladder node sees equal resistance on both sides. The NMOS length of 0.3 um comes from vth_length.csv.
     - r2r_dc at every corner (rows ladder_switch_inl, ladder_msb_match); model.inl_lsb once the model exists.
     - Met at every corner on the extracted r2r_dac: ladder_switch_inl 0.11 to 0.18 LSB, ladder_msb_match 0.32 to 4.50 ohm (r2r_dc). inl with 20 mismatch samples at each corner: 0.10 to 0.38 LSB against 0.75 (model), of which the ladder alone gives 0.09 to 0.37 LSB; inl_nominal 0.11 to 0.19 LSB.
   * - R3
     - A code change right after a CLK edge races the end of sampling, and settle_lsb cannot see the error.
     - Blocks function rows, model_agree
     - Every bit passes a copy of the clock generator's path from CLK to the early phase, plus at least 0.5 ns.
     - chain_step launches D 0.1 ns after one edge and 5 ns after the other and swaps halfway; r2r_delay (row code_delay_margin).
     - Met at every corner: code_delay_margin 0.64 ns at ff_hot to 1.17 ns at ss_hot (r2r_delay, extracted r2r_dac and clkgen). model_agree: the model and the chain agree within 0.114 mV on the held levels of the 16-code ramp (ramp16 at tt).
   * - R4
     - The settling budget left out the VOUT node's own load, the second pole and the clock generator's delay at ss_hot.
     - Risks settle
     - Effective load counted, beta of at least 0.65, loop designed for 66 degrees at ss_hot, CLK edge to hold at most 1.7 ns at every corner.
     - loop at every corner; chain_step prints settle_ns beside settle_lsb; clkgen_timing (row clk_edge_to_hold).
     - Met at every corner: settle 0.06 to 0.30 LSB (0.299 LSB at ss_hot, chain_step), pm_hold 63.96 to 66.9 deg (loop), clk_edge_to_hold 0.72 to 1.55 ns (clkgen_timing). The hold gates on VOUT are bootstrapped NMOS switches (R10), so the plain gates' 0.3 pF is gone.
   * - R5
     - The PMOS source and cascode above the output share only 0.28 V at VOUT = 0.8 V and 1.08 V.
     - Risks inl
     - Both PMOS devices near weak inversion with a low-voltage cascode bias, and gain-boosted output cascodes.
     - ota_gain at every corner (rows ota_gain_mid, ota_gain_top); level_err_mv at code 255.
     - Met: ota_gain_mid 68.7 to 73.7 dB, ota_gain_top 54.73 dB at ss_hot against 54 dB, the closest of the four corners (ota_gain, schematic; ota_gain_mid 68.7 dB on the drawn ota in bonhold_core).
   * - R6
     - In a static hold C and Cx are open at DC, so the loop bench has no operating point.
     - Blocks pm_hold
     - A bench-only DC path sets INN and VOUT through a servo. It is 10 MOhm, not 1 TOhm, because the INN switch gates leak about 0.2 nA; its pole is four decades below the crossing. The deck fails when INN or VOUT is off by more than 1 mV.
     - The operating-point check in loop at every corner; tests/cases/loop_no_dc_path.sp must fail it (tests/test_loop_case.py).
     - Fixed.
   * - R7
     - Chain benches had no defined sequencer start, and PD entry in mid-phase, re-wake and the first hold after unity gain had no bench.
     - Risks settle, function rows, offset, f20, wake
     - Chain benches start the sequencer in its run state by initial conditions and fail unless READY = 1 and UG = 0 throughout. The wake bench changes the code on the last UG edge, asserts PD 5 ns into a hold and wakes twice.
     - scripts/measure.py run-state check in chain_step, chain_seq and midscale; wake at every corner.
     - Fixed. The chain run from PD high at typical (``make chain-from-pd`` on commit 67eebbb, outside CI, the four cells extracted) gives the figures of chain_step at tt within 0.009 LSB of memory and 0.002 mV of level error (doc/chain_from_power_down.rst).
   * - R8
     - Power-down left the bias pin without a DC path and the clock running.
     - Risks wake, misses pd_current
     - IBIAS is shunted to VSS in power-down and CLK stops in the first gate of the clock generator. In the sequencer only the two synchroniser flops see CLK in power-down: a latch transparent while CLK is low passes the synchroniser's output to an AND gate on CLK, which clocks the counter and the UG and READY flops.
     - wake fails unless its operating point at PD high converged and the sequencer outputs sit at a rail at t = 0; ipd_ua over whole CLK periods at ff_hot. seq_tb fails on any edge of the gated clock while PD is high. pd_breakdown splits the current by block and pin (doc/pd_current.rst).
     - Partly fixed. With the clock gate ipd_ua is 6.44 uA at ff_hot (wake; 8.60 uA before the clock gate), and the 5 uA stretch row is still missed. doc/pd_current.rst splits the figure by block and pin.
   * - R9
     - Whole-chain runs, mismatch samples, corners and faults could exceed the CI time.
     - Risks the 30-minute aim
     - Chain benches start in the run state, midscale is 0.3 us, faults are aimed at short benches.
     - doc/cpu_time.rst.
     - Measured (doc/cpu_time.rst); .ci/run took 1269 s (R22).
   * - S1
     - Settling and phase margin are signed off on schematics, and no configuration checks a layout.
     - Blocks settle and pm_hold at release
     - A configuration of kind analog for ota and sdh_network with DRC and LVS, and chain_step and loop on their extracted netlists.
     - The analog configuration, once the two cells are drawn.
     - Built: signoff/bonhold_core.toml judges drc, lvs and pex of the four drawn cells (r2r_dac, ota, sdh_network, clkgen) with one row on each, SIGNOFF PASS, and signoff/bonhold.toml simulates all four extracted.
   * - R10
     - The VOUT-side hold switches were plain transmission gates chosen so that the loop bench had a DC on-state. They put about 0.3 pF on VOUT and 80 fF on the sampling plate, and kicked VOUT, INN and the plates at each edge.
     - Blocks settle, sw_tau_samp
     - Bootstrapped NMOS hold switches (sdh_network_hold). The loop deck stands the bootstrap charge by a bench-only source at the lowest boost of the switch, and chain_step prints the overshoot of the mid-range step beside pm_hold.
     - sdh_static, loop and chain_step at every corner (rows sw_hold_ron, sw_tau_samp, pm_hold, step_overshoot).
     - Hold loop 398 ohm at ss_cold with a 12 um bootstrap capacitor, pm_hold 63.96 to 66.9 deg (loop with two copies) and step overshoot 3.29 to 4.34 % (chain_step). The sampling time constant is 2.04 ns at ss_cold and 2.07 ns at ss_hot, missed and in signoff/pending (doc/failures/layout.md).
   * - R11
     - A 120 mV glitch at every edge at constant code, and an offset figure that averaged the glitch into the held-level error.
     - Risks offset, f20
     - offset_mv is taken on the held level (12 ns after each edge to the end of the hold); glitch_mv and glitch_area_mv are printed. PMOS dummies on INN (XDA, XDB) take the charge of the INN switches in the gap.
     - midscale (rows offset, f20, glitch); tests/test_measure.py holds the figures to known answers.
     - Before: offset 3.06 mV on the held level (0.01 mV on the period mean), glitch 64 mV (midscale at tt, schematic, nominal). After: glitch 16.1 mV at tt on the schematic, 27.8 to 33.1 mV over 30 samples with the four cells extracted, offset -5.02 to +3.67 mV (3 sigma). Ten further variants are recorded in doc/failures/sdh_network.md. The glitch row is missed and stands in signoff/pending.
   * - R12
     - The ending hold gate opened while the VCM switch of the ending sample was still closing, so the held level depended on the previous code by 3 to 4 LSB.
     - Misses the flat hold
     - The hold drive opens behind the VCM switch (vcm_lead_ns). chain_step prints memory_lsb and branch_mv; the step pattern has same-code pairs of both directions in both branches.
     - clkgen_timing (row clk_vcm_lead); chain_step (row memory).
     - VCM lead 0.058 ns at ff_hot to 0.122 ns at ss_hot (clkgen_timing, extracted clkgen and sdh_network). memory_lsb was 3.76 LSB before (chain_step at tt, schematic) and is 0.31 LSB at tt and 0.16 LSB at ss_hot on the schematic after the repair. On the extracted core it read 3.9 to 4.8 LSB, from capacitance between INN and VOUT and between each amplifier plate and the other branch's ladder plate. The unity-gain T switch and the redrawn array took it to 0.65 to 0.81 LSB (merged sign-off run), and both array rows ABBA to 0.39 to 0.50 LSB (chain_step at each corner, extracted). The Python model explained that figure (doc/model.rst): on the codes of chain_step it gave 0.45 LSB at tt against 0.40 LSB from the transistors, of which INN to VOUT (0.29 fF) carried 0.18 LSB and the amplifier plates to the other ladder plates (0.10 and 0.17 fF) 0.21 LSB (ramp16 at tt). The spine redrawn so that INN and VOUT no longer cross (0.075 fF) took it to 0.11 to 0.17 LSB, and with the four cells extracted it is 0.12 to 0.19 LSB (row memory met).
   * - R13
     - A creep of about 1 mV from 10 to 25 ns after each step at ss_hot set the settle figure.
     - Blocks settle
     - Faster gain-boost loops in the OTA, found with an OTA-alone hold step bench (benches/ota_step.sp), and booster followers placed under their pairs in the drawn cell.
     - chain_step at every corner (row settle, settle_ns beside it).
     - settle at ss_hot from 0.567 to 0.284 LSB (schematic) and 0.440 LSB with the extracted OTA (doc/failures/ota.md); 0.299 LSB with the four cells extracted.
   * - R14
     - sdh_static and ota_ac converged only by the transient fallback.
     - Risks every figure of those benches
     - sdh_static starts with both sampling branches closed; ota_ac powers its power-down copy down after the operating point.
     - The sign-off run prints no fallback note for either bench.
     - Fixed (doc/failures/sdh_network.md, doc/failures/ota.md); the run prints no fallback note.
   * - R15
     - Plates, INN and N float in power-down.
     - Risks wake
     - Park them at defined levels in power-down: clkgen drives the unity-gain state of the existing switches, both branches sampling the ladder (held at VREFL), amplifier plates on VCM, N on VSS, INN and U on VOUT (tied to VREFL). The release passes the same non-overlap gates as the end of unity gain.
     - wake without rshunt at every corner; clkgen_timing checks the parked drives (pd_ok) and the release (park_gap_ns in the gap row).
     - Fixed. wake without the shunt: 0.753 to 0.757 us, operating point at PD high converged at every corner. park_gap_ns 0.64 ns at ff_hot to 1.27 ns at ss_hot and pd_ok = 1 at every corner (clkgen_timing, extracted clkgen). After a power-up straight into power-down the ladder plates reach their park only by leakage; not simulated (clkgen design failures, section Bootstrapped sampling switch parked from a cold start).
   * - R16
     - CI time grows with the model, its fault and the extracted chain.
     - Risks the 30-minute aim
     - Model runs from DC block runs; the chain from PD high is a make target (``make chain-from-pd``) with a configuration of its own, outside CI.
     - doc/cpu_time.rst and the time printed by .ci/run.
     - chain_step at tt took 447 s of CPU on the extracted core against 445 s on the schematic. The loop deck with eight copies of the extracted core ran past signoff's 30 minutes, and the two-copy deck takes 62 s. The merged sign-off run took 1749 s. A model run takes about 90 s at tt and ss_cold and 50 s at the hot corners, 60 s of it the ladder's 256 DC points, each of which needs about 200 Newton iterations at 27 C and below as one gate chain flips; the 80 runs of inl and the 80 of the model fault add about 3 CPU-hours to CI. .ci/run on a clean clone of commit 1176582 took 5156 s, the aim missed by a factor of 2.9; three attempts on the ladder deck are recorded in doc/cpu_time.rst. The ladder deck on r2r_dac_ladder and the fault on inl_nominal (R22, R24) brought .ci/run to 1269 s.
   * - R17
     - The offset budget is overtaken by the OTA's measured sigma and the held-level error.
     - Risks offset
     - The VCM switch is set on the held-level offset.
     - midscale offset on the held level at every corner.
     - Nominal held-level offset -2.3 mV at ss_cold and +0.6 mV at ff_hot with a 36 um VCM switch (midscale, schematic). One width cannot hold all four corners within 1 mV, so the width is set between ss_cold and ff_hot (doc/failures/sdh_network.md). With the four cells extracted the offset row is met: mean -0.67 mV, 3 sigma bounds -5.02 to +3.67 mV over 30 samples at tt (midscale).
   * - R18
     - memory_lsb as first defined mixed branch mismatch into the memory.
     - Risks a false miss
     - memory_lsb compares holds of one branch only, and branch_mv is printed apart.
     - tests/test_measure.py holds a known memory and a known branch step apart.
     - Fixed.
   * - R19
     - sw_tau_samp was measured from an ideal 3 kOhm source.
     - Risks settle
     - sdh_static drives the plate from rppd units of the ladder's size.
     - sdh_static at every corner (row sw_tau_samp).
     - Fixed; 1.95 ns at ss_hot on the schematic and 2.07 ns extracted (row missed, signoff/pending).
   * - R20
     - A full-scale step's overshoot can pass a low margin.
     - Risks pm_hold
     - The overshoot is taken on the mid-range step and held to 9 %.
     - chain_step (row step_overshoot).
     - 1.1 to 1.8 % on the schematic at every corner (doc/failures/loop.md), 3.29 to 4.34 % with the four cells extracted.
   * - R21
     - The sequencer held UG low in power-down and raised it only at the first gated CLK edge, so for 100 to 150 ns after the release the buffer ran its phases on a restarting bias, and VOUT left its span before READY.
     - Misses the flat hold at wake
     - PD sets UG, so the buffer passes from its parked unity gain straight into the counted one. The restart of the OTA's bias still pulled VOUT to 0.31 V at tt, so the sequencer's output CLAMP keeps VOUT on VREFL until the release has passed the synchroniser (doc/failures/seq.md).
     - wake prints the lowest and highest VOUT from each release to READY (rows wake_vout_min, at least 0.35 V, and wake_vout_max, at most 0.9 V, at every corner); seq_tb and seq_reset check UG and CLAMP high in power-down; the fault seq_one_stage_sync.
     - Before: 0.21 to 0.27 V and 0.87 to 0.96 V over the four corners (wake of the clean-clone .ci/run of 53e15c4). With PD setting UG alone: 0.312 V at tt. After: 0.374 to 0.397 V and 0.818 to 0.841 V at the four corners (rows met), wake 0.753 to 0.757 us, ipd_ua 6.44 uA at ff_hot. seq_tb, seq_reset and seq_flow pass (slack 0.612 and 0.111 ns), and seq_one_stage_sync is caught by seq_bench.
   * - R22
     - CI took 83 minutes, and the cost lay in the gate chains of the model's ladder deck, which flip between its DC points.
     - Blocks the 30-minute aim
     - The ladder's legs and resistors form the subcircuit r2r_dac_ladder, which the model's ladder deck drives from the rails; the OTA deck sweeps fewer points; the chain benches save only the nodes their measurements read and midscale and wake stop after their last figure. Drawing r2r_dac and clkgen made the extracted benches three to ten times slower, because Magic extracts each finger as a device, so the sign-off simulates Magic's extraction with the parallel fingers merged (doc/failures/layout.md).
     - doc/cpu_time.rst with the plan's target for each bench; the time of .ci/run on a clean clone.
     - .ci/run took 1269 s, within the 30-minute aim, against 5156 s on commit 1176582: the spec check 944 s, the faults check 122 s, bonhold_core 73 s. A model run takes 9 to 16 s against its 20 s target; wake (479 s at tt) and chain_step (344 s) miss their targets of 250 and 300 s (doc/cpu_time.rst). ci_time left signoff/pending.
   * - R23
     - ``make chain`` on a fresh clone stopped at the missing drawn layouts, and gdstk was installed only by .ci/run.
     - Blocks the first use
     - ``make chain`` builds everything that signoff/bonhold.toml names, and the Makefile installs gdstk into the Python that carries KLayout's module.
     - ``make chain`` on a fresh clone with an empty HOME, recorded in the README.
     - Met: on a fresh clone of commit ac08437 with HOME unset and gdstk not installed, ``make chain`` installed gdstk, drew and extracted the four cells and ran chain_step and chain_seq at tt in 434 s, exit 0. A first try with HOME unset stopped where Magic crashed, and the Makefile now points HOME at build/home (doc/failures/layout.md).
   * - R24
     - The faults run after the rows, each on 8 divided by the number of faults cores, so a model fault that reruns 80 model runs overran the budget alone.
     - Blocks the 30-minute aim
     - The fault r2r_msb_leg_length fails the project's row inl_nominal, the model's INL of the nominal circuit at every corner, four runs. The OTA and buffer decks of the model shrink with the ladder deck.
     - The seconds of the rows and the faults in report.json, in doc/cpu_time.rst.
     - The faults check took 122 s: r2r_msb_leg_length 34 s (inl_nominal 2.70 to 2.75 LSB at the four corners, four model runs), clkgen_late_early_phase 121 s, seq_one_stage_sync 1 s. Both model block decks now load the merged netlists; a model run takes 9 to 16 s.
   * - R25
     - A circuit fault in a drawn cell stops being caught once the cell is drawn, because the sign-off simulates the extraction of an unchanged GDS.
     - Blocks the faults check
     - Every layout script takes its devices, sizes and nets from the cell's netlist (devices.netlist), and stops where the circuit is not what it can draw. A fault in a drawn cell redraws and extracts the cell again (``make build/merged/CELL.spice``).
     - The faults of ``signoff run signoff/bonhold.toml``: clkgen_late_early_phase and r2r_msb_leg_length with their build steps.
     - Both caught: clkgen_late_early_phase by clk_early_lead (-0.122 to -0.054 ns at the four corners) on clkgen redrawn from the patched netlist and extracted again, r2r_msb_leg_length by inl_nominal (2.70 to 2.75 LSB) on r2r_dac redrawn and extracted again. Each build step is ``make build/merged/CELL.spice``.
   * - R26
     - The macro's LVS would compare the flow's routed sequencer, with its buffers, ties and fill, against the synthesised one.
     - Blocks lvs of the macro
     - The sequencer of cells/bonhold.spice and of every chain bench is the flow's final DEF written as SPICE (scripts/seq_netlist.py), every component of it, fill and decap cells included, and ``make all`` runs the flow before layout/bonhold.py places its GDS. The unit count of r2r_dac is 25.
     - lvs of the macro in signoff/bonhold_core.toml; tests/test_seq_netlist.py holds that build/seq/seq.spice has exactly the components of the flow's final DEF and every instance of its final Verilog.
     - Both pass in the .ci/run of commit f6715ca: the macro's 1053 merged devices match its schematic uniquely, and the SPICE holds the 116 components of the DEF (52 logic cells and 64 fill and decap cells).
   * - R27
     - Each ohm that all ladder legs share on a reference costs about 0.06 LSB of INL, and neither the capacitance-only extraction nor the model saw the reference routes.
     - Risks inl
     - r2r_dac's TopMetal2 combs are fed along their backs by TopMetal2 strips 14 um wide to the pins on the macro's north edge. layout/bonhold.py adds each strip's squares at 0.011 ohm per square (0.141 ohm) to the comb's (0.064 ohm for VREFH, 0.068 ohm for VREFL), stops above 0.3 ohm, and writes the sums, 0.205 and 0.209 ohm, to build/layout/bonhold_routes.txt, which the model's ladder deck carries.
     - The model prints the ladder's INL with and without the routes at every corner and sample (ladder_inl_lsb, ladder_inl_no_routes_lsb). ``make inl-vs-rref`` draws INL against the reference source resistance (doc/application.rst).
     - In the .ci/run of commit f6715ca the routes move the ladder's INL by -0.005 to +0.010 LSB over the 84 model runs. INL reaches the 0.75 LSB limit at about 13.7 ohm of source resistance on both references (doc/application.rst).
   * - R28
     - The 10-bit INL budget left out the references and underrated the buffer.
     - Blocks inl of bonhold10
     - Budget lines for the reference source and routes and for the measured OTA curve, a binary section of high-value units, and the reference source resistance stated in bonhold10's datasheet.
     - r2r_dac10's ladder deck with the references at their stated resistance and at 0 ohm; model.inl_lsb of bonhold10 at ss_hot.
     - Not built yet (signoff/pending, bonhold10).
