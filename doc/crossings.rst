Crossings of the operating ranges
=================================

The four corners of the lock put slow devices with slow passives and fast devices with fast passives. The crossings below put each block's shortest bench where the ranges pull against each other: slow devices at the low supply and -20 C (the lock's ss_cold), fast devices at the low supply and 105 C, and slow or fast devices against passives of the other extreme. benches/crossings.toml adds the three corners to signoff/bonhold.toml, so ota and sdh_network are simulated from their extracted layouts as in the sign-off.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VDD
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.08 V
     - -20 C
     - wcs
   * - fast_hot_low
     - ff
     - 1.08 V
     - 105 C
     - bcs
   * - slow_bcs
     - ss
     - 1.08 V
     - 105 C
     - bcs
   * - fast_wcs
     - ff
     - 1.32 V
     - 105 C
     - wcs

``make crossings`` runs them outside CI. The results below come from its two commands, run on the merged circuits with ``-j 2`` added::

   signoff sim benches/crossings.toml r2r_dc ota_gain sdh_static clkgen_timing --corner ss_cold,fast_hot_low,slow_bcs,fast_wcs --out build/crossings/blocks -j 2
   signoff sim benches/crossings.toml chain_seq --corner ss_cold --out build/crossings/chain_seq -j 1

Results
-------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst crossing
     - Result
   * - ladder_switch_inl
     - at most 0.25 LSB
     - 0.188 LSB at fast_hot_low
     - met
   * - ladder_msb_match
     - at most 7.5 ohm
     - 3.10 ohm at ss_cold
     - met
   * - ota_gain_mid
     - at least 66 dB
     - 66.36 dB at slow_bcs
     - met
   * - ota_gain_top
     - at least 54 dB
     - 55.61 dB at fast_hot_low
     - met
   * - sw_hold_ron
     - at most 500 ohm
     - 429 ohm at slow_bcs
     - met
   * - sw_unity_ron
     - at most 400 ohm
     - 329 ohm at ss_cold
     - met
   * - sw_tau_samp
     - at most 2 ns
     - 2.064 ns at ss_cold, 1.997 ns at fast_wcs
     - missed at ss_cold, as in the sign-off (signoff/pending)
   * - clk_gap
     - at least 0.3 ns
     - 0.321 ns at fast_wcs
     - met
   * - clk_edge_to_hold
     - at most 1.7 ns
     - 1.632 ns at slow_bcs
     - met
   * - clk_early_lead, clk_vcm_lead
     - at least 0 ns
     - 0.076 ns at fast_wcs
     - met
   * - function_typ (chain_seq)
     - at most 10 mV
     - 2.49 mV at ss_cold
     - met

With the buffer parked in power-down and the deck starting from its operating point, ``signoff sim benches/crossings.toml clkgen_timing --corner fast_hot_low,slow_bcs,fast_wcs`` (extracted sdh_network, clkgen schematic) gives a gap of 0.321 ns at fast_wcs, an edge to hold of 1.635 ns at slow_bcs and a lead of 0.076 ns at fast_wcs, with pd_ok = 1 and park_gap_ns of 0.466 to 0.919 ns; each operating point converged by source stepping. chain_seq at ss_cold was not rerun after the park.

Failures found and mended
-------------------------

The first run of the crossings, before the leg switches of r2r_dac were widened, gave ladder_switch_inl 0.28 LSB at fast_hot_low, where the NMOS and PMOS halves of each leg switch part most. The leg switches were widened (NMOS 2.3 um a finger at L = 0.3 um, PMOS 2.53 um), which gave 0.19 LSB (doc/failures/r2r_dac.md).

A later run gave ota_gain_mid 65.2 dB at slow_bcs (ota_gain, extracted ota). The cascode bias of the OTA's NMOS side is the drop of a mirror current across the rppd resistor XRN, so with bcs resistors the sinks MN1 and MN2 keep less drain voltage while the ss devices need more. With XRN 15 % longer in that run's netlist the gain came back to 66.7 dB, and with XRN at 40 um in place of 36 um the same netlists gave at least 66.36 dB at 0.6 V and 54.73 dB at 0.8 V over the four crossings and the four corners of the lock. The run in the table above is on the redrawn ota with the 40 um XRN. The gain at 0.4 V, which no row holds, falls from 59.6 to 57.6 dB at fast_wcs.

Neither case can be written as an ``at`` on its row, because ``at`` varies supply, temperature and load at each corner but not the passives' corner, so both stay in ``make crossings``.
