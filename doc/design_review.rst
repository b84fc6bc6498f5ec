Design review
=============

The plan of bonhold was reviewed before design work by reviewers who had only the specification and the plan. They worked concrete cases through it by hand (thresholds from the kit's process data, mismatch from the model files, a numeric solve of the R-2R network) and ran no simulation. A second reading of the plan against the specification added case S1. Every finding below has a test or run, and its state is the result of the first transistor-level cut (schematic, runs named in the table).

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
     - sw_hold_ron met (492 ohm at ss_cold). sw_tau_samp missed by 2 % at ss_cold and ss_hot (pending).
   * - R2
     - NMOS and PMOS leg switches matched at typical diverge at the corners and give 0.5 to 1.7 LSB of INL from the switches alone.
     - Blocks inl
     - Leg switches scale by two from leg to leg with a termination dummy equal to the LSB leg, so every ladder node sees equal resistance on both sides. The NMOS length of 0.3 um comes from vth_length.csv.
     - r2r_dc at every corner (rows ladder_switch_inl, ladder_msb_match); model.inl_lsb once the model exists.
     - Met at every corner (0.21 LSB and 3.8 ohm at ss_hot). model.inl_lsb with 20 mismatch samples at each corner: 0.09 to 0.35 LSB against 0.75 (model, ``signoff sim signoff/bonhold.toml model`` at each corner; ss_cold with 19 of its 20 samples, the 20th rerun after the ladder deck's start was mended), of which the ladder alone gives 0.09 to 0.34 LSB.
   * - R3
     - A code change right after a CLK edge races the end of sampling, and settle_lsb cannot see the error.
     - Blocks function rows, model_agree
     - Every bit passes a copy of the clock generator's path from CLK to the early phase, plus at least 0.5 ns.
     - chain_step launches D 0.1 ns after one edge and 5 ns after the other and swaps halfway; r2r_delay (row code_delay_margin).
     - Met at every corner (margin 0.58 ns at ff_hot). model_agree: the model and the chain agree within 0.115 mV on the held levels of the 16-code ramp (ramp16 at tt, extracted core).
   * - R4
     - The settling budget left out the VOUT node's own load, the second pole and the clock generator's delay at ss_hot.
     - Risks settle
     - Effective load counted, beta of at least 0.65, loop designed for 66 degrees at ss_hot, CLK edge to hold at most 1.7 ns at every corner.
     - loop at every corner; chain_step prints settle_ns beside settle_lsb; clkgen_timing (row clk_edge_to_hold).
     - Open: settle is missed at ss_hot (pending). The plain hold gates add about 0.3 pF on VOUT beyond the budget.
   * - R5
     - The PMOS source and cascode above the output share only 0.28 V at VOUT = 0.8 V and 1.08 V.
     - Risks inl
     - Both PMOS devices near weak inversion with a low-voltage cascode bias, and gain-boosted output cascodes.
     - ota_gain at every corner (rows ota_gain_mid, ota_gain_top); level_err_mv at code 255.
     - Met. The gain at 0.8 V and ss_hot is close to its 54 dB limit.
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
     - Fixed. The chain run from PD high at typical (``make chain-from-pd``, extracted core) gives the figures of chain_step at tt within 0.002 LSB of settle and memory and 0.012 mV of level error (Chain run from power-down).
   * - R8
     - Power-down left the bias pin without a DC path and the clock running.
     - Risks wake, misses pd_current
     - IBIAS is shunted to VSS in power-down and CLK stops in the first gate of the clock generator. In the sequencer only the two synchroniser flops see CLK in power-down: a latch transparent while CLK is low passes the synchroniser's output to an AND gate on CLK, which clocks the counter and the UG and READY flops.
     - wake fails unless its operating point at PD high converged and the sequencer outputs sit at a rail at t = 0; ipd_ua over whole CLK periods at ff_hot. seq_tb fails on any edge of the gated clock while PD is high. pd_breakdown splits the current by block and pin (doc/pd_current.rst).
     - Partly fixed. With the clock gate ipd_ua is 6.32 uA at ff_hot (``signoff sim signoff/bonhold.toml wake --corner ff_hot``, extracted core; 8.60 uA in the last merged sign-off run), and the 5 uA stretch row is still missed. doc/pd_current.rst splits the figure by block and pin.
   * - R9
     - Whole-chain runs, mismatch samples, corners and faults could exceed the CI time.
     - Risks the 30-minute aim
     - Chain benches start in the run state, midscale is 0.3 us, faults are aimed at short benches.
     - doc/cpu_time.rst.
     - Measured (doc/cpu_time.rst). The whole sign-off run is timed in CI.
   * - S1
     - Settling and phase margin are signed off on schematics, and no configuration checks a layout.
     - Blocks settle and pm_hold at release
     - A configuration of kind analog for ota and sdh_network with DRC and LVS, and chain_step and loop on their extracted netlists.
     - The analog configuration, once the two cells are drawn.
     - Built: signoff/bonhold_core.toml judges drc, lvs and pex of both drawn cells, and signoff/bonhold.toml simulates them extracted.
   * - R10
     - The VOUT-side hold switches were plain transmission gates chosen so that the loop bench had a DC on-state. They put about 0.3 pF on VOUT and 80 fF on the sampling plate, and kicked VOUT, INN and the plates at each edge.
     - Blocks settle, sw_tau_samp
     - Bootstrapped NMOS hold switches (sdh_network_hold). The loop deck stands the bootstrap charge by a bench-only source at the lowest boost of the switch, and chain_step prints the overshoot of the mid-range step beside pm_hold.
     - sdh_static, loop and chain_step at every corner (rows sw_hold_ron, sw_tau_samp, pm_hold, step_overshoot).
     - Extracted core, merged sign-off run: hold loop 413 ohm at ss_cold with a 12 um bootstrap capacitor, pm_hold 63.5 to 66.8 deg and step overshoot 3.8 to 5.3 % (loop with two copies, chain_step). The sampling time constant is 2.06 ns at ss_cold and 2.09 ns at ss_hot, missed and in signoff/pending (doc/failures/layout.md).
   * - R11
     - A 120 mV glitch at every edge at constant code, and an offset figure that averaged the glitch into the held-level error.
     - Risks offset, f20
     - offset_mv is taken on the held level (12 ns after each edge to the end of the hold); glitch_mv and glitch_area_mv are printed. PMOS dummies on INN (XDA, XDB) take the charge of the INN switches in the gap.
     - midscale (rows offset, f20, glitch); tests/test_measure.py holds the figures to known answers.
     - Before: offset 3.06 mV on the held level (0.01 mV on the period mean), glitch 64 mV (midscale at tt, schematic, nominal). After: glitch 16.1 mV at tt on the schematic, 27.6 to 31.8 mV over 30 samples on the extracted core (merged sign-off run), offset -6.46 to +5.31 mV. Ten further variants are recorded in doc/failures/sdh_network.md. The glitch row is missed and stands in signoff/pending.
   * - R12
     - The ending hold gate opened while the VCM switch of the ending sample was still closing, so the held level depended on the previous code by 3 to 4 LSB.
     - Misses the flat hold
     - The hold drive opens behind the VCM switch (vcm_lead_ns). chain_step prints memory_lsb and branch_mv; the step pattern has same-code pairs of both directions in both branches.
     - clkgen_timing (row clk_vcm_lead); chain_step (row memory).
     - VCM lead 0.076 ns at ff_hot to 0.164 ns at ss_cold (clkgen_timing, extracted load). memory_lsb was 3.76 LSB before (chain_step at tt, schematic) and is 0.31 LSB at tt and 0.16 LSB at ss_hot on the schematic after the repair. On the extracted core it read 3.9 to 4.8 LSB, from capacitance between INN and VOUT and between each amplifier plate and the other branch's ladder plate. The unity-gain T switch and the redrawn array took it to 0.65 to 0.81 LSB (merged sign-off run), and both array rows ABBA to 0.39 to 0.50 LSB (chain_step at each corner, extracted), missed by 0.002 LSB at ff_hot and in signoff/pending. The Python model explains it (doc/model.rst): on the codes of chain_step it gives 0.45 LSB at tt against 0.40 LSB from the transistors, of which INN to VOUT (0.29 fF) carries 0.18 LSB and the amplifier plates to the other ladder plates (0.10 and 0.17 fF) 0.21 LSB (ramp16 at tt).
   * - R13
     - A creep of about 1 mV from 10 to 25 ns after each step at ss_hot set the settle figure.
     - Blocks settle
     - Faster gain-boost loops in the OTA, found with an OTA-alone hold step bench (benches/ota_step.sp), and booster followers placed under their pairs in the drawn cell.
     - chain_step at every corner (row settle, settle_ns beside it).
     - settle at ss_hot from 0.567 to 0.284 LSB (schematic) and 0.440 LSB with the extracted OTA (doc/failures/ota.md).
   * - R14
     - sdh_static and ota_ac converged only by the transient fallback.
     - Risks every figure of those benches
     - sdh_static starts with both sampling branches closed; ota_ac powers its power-down copy down after the operating point.
     - The sign-off run prints no fallback note for either bench.
     - Fixed (doc/failures/sdh_network.md, doc/failures/ota.md).
   * - R15
     - Plates, INN and N float in power-down.
     - Risks wake
     - Park them at defined levels in power-down: clkgen drives the unity-gain state of the existing switches, both branches sampling the ladder (held at VREFL), amplifier plates on VCM, N on VSS, INN and U on VOUT (tied to VREFL). The release passes the same non-overlap gates as the end of unity gain.
     - wake without rshunt at every corner; clkgen_timing checks the parked drives (pd_ok) and the release (park_gap_ns in the gap row).
     - Fixed. wake without the shunt: 0.753 us at every corner, operating point at PD high converged (``signoff sim signoff/bonhold.toml wake`` at each corner, extracted core). park_gap_ns 0.465 ns at ff_hot and pd_ok = 1 at every corner (clkgen_timing). After a power-up straight into power-down the ladder plates reach their park only by leakage; not simulated (clkgen design failures, section Bootstrapped sampling switch parked from a cold start).
   * - R16
     - CI time grows with the model, its fault and the extracted chain.
     - Risks the 30-minute aim
     - Model runs from DC block runs; the chain from PD high is a make target (``make chain-from-pd``) with a configuration of its own, outside CI.
     - doc/cpu_time.rst and the time printed by .ci/run.
     - chain_step at tt took 447 s of CPU on the extracted core against 445 s on the schematic. The loop deck with eight copies of the extracted core ran past signoff's 30 minutes, and the two-copy deck takes 62 s. The merged sign-off run took 1749 s. A model run takes about 90 s at tt and ss_cold and 50 s at the hot corners, 60 s of it the ladder's 256 DC points, each of which needs about 200 Newton iterations at 27 C and below as one gate chain flips; the 80 runs of inl and the 80 of the model fault add about 3 CPU-hours to CI. .ci/run on a clean clone of commit 1176582 took 5156 s, the aim missed by a factor of 2.9; three attempts on the ladder deck are recorded in doc/cpu_time.rst, and the miss stands in signoff/pending as ci_time.
   * - R17
     - The offset budget is overtaken by the OTA's measured sigma and the held-level error.
     - Risks offset
     - The VCM switch is set on the held-level offset.
     - midscale offset on the held level at every corner.
     - Nominal held-level offset -2.3 mV at ss_cold and +0.6 mV at ff_hot with a 36 um VCM switch (midscale, schematic). One width cannot hold all four corners within 1 mV, so the width is set between ss_cold and ff_hot (doc/failures/sdh_network.md).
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
     - Fixed; 1.95 ns at ss_hot on the schematic and 2.09 ns extracted (row missed, signoff/pending).
   * - R20
     - A full-scale step's overshoot can pass a low margin.
     - Risks pm_hold
     - The overshoot is taken on the mid-range step and held to 9 %.
     - chain_step (row step_overshoot).
     - 1.1 to 1.8 % on the schematic at every corner (doc/failures/loop.md).
