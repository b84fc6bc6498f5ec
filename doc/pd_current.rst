Power-down current
==================

The specification's stretch row holds the power-down current at 105 C at the fast corner to at most 5 uA. The wake bench gives it as ipd_ua: the current from VDD, VREFH and VCM, averaged over four whole CLK periods from 45 ns after PD rises (1055.1 to 1255.1 ns), with CLK running. benches/pd_breakdown.sp repeats the wake bench up to that window, with every block of the top netlist fed from its own sources and loaded by the blocks and wires that the top netlist joins to it, and prints the current into each supply pin. It runs outside CI, from benches/pd.toml, which includes nothing locked and repeats the specification's ff_hot corner (ff, 1.32 V, 105 C, bcs passives).

Figures from ``make pd-breakdown`` (``signoff sim benches/pd.toml pd_breakdown --corner ff_hot``). ota and sdh_network are simulated from their extracted layouts; r2r_dac and clkgen from their schematics; seq from the transistor netlists of the kit's standard cells. The column without the clock gate is the same command on a copy of the tree with the sequencer as it was before its clock gate. Currents are in uA into the pin; a negative figure flows out of the pin.

.. list-table::
   :header-rows: 1

   * - Block
     - Pin
     - Without the clock gate
     - With the clock gate
   * - seq
     - VDD
     - 3.872
     - 1.600
   * - clkgen
     - VDD
     - 1.052
     - 1.052
   * - r2r_dac
     - VDD
     - 1.348
     - 1.348
   * - r2r_dac
     - VREFH
     - 0.007
     - 0.007
   * - r2r_dac
     - VREFL
     - -0.126
     - -0.126
   * - sdh_network
     - VDD
     - 0.226
     - 0.226
   * - sdh_network
     - VREFL
     - 0.052
     - 0.052
   * - sdh_network
     - VCM
     - 0.001
     - 0.001
   * - ota
     - VDD
     - 1.957
     - 1.957
   * - ota
     - VCM
     - 0.131
     - 0.131
   * - ota
     - IBIAS
     - 20.131
     - 20.131
   * - sum of VDD, VREFH and VCM (ipd_ua)
     -
     - 8.593
     - 6.322

The sums equal the wake bench's ipd_ua: 8.60 uA in the last merged sign-off run and 6.32 uA with the clock gate (``signoff sim signoff/bonhold.toml wake --corner ff_hot``, extracted core, wake_us 0.753 us). The stretch row is therefore still missed, by 1.32 uA. The 20 uA of the bench's IBIAS source is shunted to VSS in power-down and is not counted in ipd_ua, nor is VREFL; both are written here so that the count can be judged.

Leakage, clocking and the entry into power-down
-----------------------------------------------

Three more runs of the same deck part the figure. ``signoff sim benches/pd.toml pd_breakdown --corner ff_hot --at from_run=0`` holds PD high from the operating point with CLK running. Adding ``--at clk_run=0`` holds CLK low as well, which leaves leakage alone. A copy of the run folder build/pd_breakdown/spec/pd_breakdown/ff_hot, with the transient taken to 2060 ns and the same averages over the four following windows of four CLK periods (1255.1 to 2055.1 ns), run by hand with ``PDK=ihp-sg13g2 ngspice -b run.sp``, shows how the current falls after PD rises. All figures are in uA, with the clock gate, at ff_hot, extracted core.

.. list-table::
   :header-rows: 1

   * - Block and pin
     - Entered from run (window of the row)
     - PD held from the operating point
     - PD held, CLK low
   * - seq VDD
     - 1.600
     - 1.601
     - 0.450
   * - clkgen VDD
     - 1.052
     - 1.042
     - 1.036
   * - r2r_dac VDD
     - 1.348
     - 1.342
     - 1.342
   * - sdh_network VDD
     - 0.226
     - 0.215
     - 0.215
   * - sdh_network VREFL (not in ipd_ua)
     - 0.052
     - 1.173
     - 1.173
   * - ota VDD
     - 1.957
     - 1.003
     - 1.003
   * - ota VCM
     - 0.131
     - 0.000
     - 0.000
   * - ipd_ua
     - 6.322
     - 5.207
     - 4.050

The OTA's VDD current falls after PD rises: 1.957 uA over the row's window (45 to 245 ns after PD), then 1.420, 1.275, 1.191 and 1.088 uA over the next four windows (to 1045 ns after PD), toward the 1.003 uA that the operating point at PD high gives. About 0.95 uA of the row's figure is therefore the OTA's nodes settling through leakage after its bias is cut, not a steady current. The VDD currents of the other blocks stay within 0.02 uA over the same windows; the VREFL current of sdh_network rises from 0.05 to 0.29 uA, and the VCM current of the OTA stays between 0.09 and 0.21 uA.

Where the rest comes from
-------------------------

.. list-table::
   :header-rows: 1

   * - Block
     - uA in the row
     - Cause
     - State
   * - seq
     - 1.60
     - 0.45 uA of leakage of its 24 cells; 1.15 uA from CLK in the two synchroniser flops, the clock-gate latch and the AND gate. The counter and the UG and READY flops see no edge. The power-down budget for seq is 1 uA.
     - Clock gate built (3.87 to 1.60 uA). One PD inverter for all resets (1.66 to 1.60 uA with PD held from the operating point). The budget is missed by 0.6 uA. A second synchroniser stage on the falling CLK edge would let the AND gate alone gate the clock and remove the latch's clocking, at the cost of half a cycle of resolution time and one cycle less wake; not built.
   * - r2r_dac
     - 1.35
     - Leakage, the same with CLK low. Power-down parks the legs at VREFL, which fixes the state of the whole code path: the leg drivers' NMOS (65 um in all) and the predrivers' PMOS (38 um) are off with the full supply across them, and so are the devices of the eight early-path copies.
     - Not changed. Stacking or gating these devices would slow the code path, whose margin over the early phase is the project's code_delay_margin row.
   * - clkgen
     - 1.05
     - Leakage, the same with CLK low (CLK stops in the first gate). Among its off devices are the 12 um PMOS of the hold drivers XHA and XHB, which sit low in power-down.
     - Not changed.
   * - ota
     - 1.96 (VDD) and 0.13 (VCM)
     - 1.00 uA of steady leakage (not split by device), and about 0.95 uA of its nodes settling after the bias is cut.
     - Not changed: a change of devices would change the drawn cell. Parking the OTA's inner nodes in power-down, as R15 asks for the plates and INN, could remove the settling tail; not tried.
   * - sdh_network
     - 0.23 (VDD)
     - Leakage (0.215 uA with PD held and CLK low).
     - Not changed.

With the clock gate the row reads 6.32 uA against 5 uA. The OTA's settling tail and the leakage of r2r_dac and clkgen account for the rest; the sequencer alone cannot close it.

After the park of the buffer
----------------------------

Since the figures above, clkgen parks the buffer in power-down in its unity-gain state (design review R15), so no node of it floats. ``make pd-breakdown`` on that tree (clock gate and park, ff_hot, extracted core) gives, in uA: seq VDD 1.605, clkgen VDD 1.001, r2r_dac VDD 1.348, VREFH 0.007, VREFL -0.118, sdh_network VDD 0.195, VREFL 0.015, VCM -0.002, ota VDD 1.907, VCM 0.228, IBIAS 20.131, and ipd_ua 6.289 uA, which the wake bench repeats (6.285 uA, ``signoff sim signoff/bonhold.toml wake --corner ff_hot``, extracted core, wake_us 0.753 us). The row is missed by 1.29 uA; the causes in the table above stand. The runs from the operating point and with CLK low were not repeated on this tree.

After the spine of sdh_network was redrawn
------------------------------------------

``make pd-breakdown`` on commit 1176582 (clock gate, park and the redrawn spine, ff_hot, extracted core) gives, in uA: seq VDD 1.602, clkgen VDD 1.002, r2r_dac VDD 1.348, VREFH 0.007, VREFL -0.118, sdh_network VDD 0.195, VREFL 0.015, VCM -0.002, ota VDD 1.906, VCM 0.228, IBIAS 20.131, and ipd_ua 6.287 uA. The redraw moved no block's current by more than 0.004 uA. The row is missed by 1.29 uA, and the causes in the table above stand. The run took 448 s on one core while .ci/run used the others.

With the four cells drawn and CLAMP
-----------------------------------

``make pd-breakdown`` on commit 67eebbb (clock gate, park, PD setting UG and CLAMP on VOUT, ff_hot, r2r_dac, ota, sdh_network and clkgen all from their extracted layouts with the fingers merged) gives, in uA:

.. list-table::
   :header-rows: 1

   * - Block
     - Pin
     - Commit 1176582 (r2r_dac and clkgen schematic)
     - Commit 67eebbb
   * - seq
     - VDD
     - 1.602
     - 1.616
   * - clkgen
     - VDD
     - 1.002
     - 1.188
   * - r2r_dac
     - VDD
     - 1.348
     - 1.394
   * - r2r_dac
     - VREFH
     - 0.007
     - 0.007
   * - r2r_dac
     - VREFL
     - -0.118
     - -0.099
   * - sdh_network
     - VDD
     - 0.195
     - 0.177
   * - sdh_network
     - VREFL
     - 0.015
     - 0.018
   * - sdh_network
     - VCM
     - -0.002
     - -0.002
   * - ota
     - VDD
     - 1.906
     - 1.816
   * - ota
     - VCM
     - 0.228
     - 0.248
   * - ota
     - IBIAS
     - 20.131
     - 20.131
   * - ipd_ua
     -
     - 6.287
     - 6.445

The wake bench of the .ci/run of commit 67eebbb repeats the sum (6.44 uA). clkgen's VDD current rose by 0.19 uA and r2r_dac's by 0.05 uA with their drawn layouts. Both were resized for their drawn wires (XCKN 4u/4u, XA1 and XA2 wp = 4u and XHA and XHB 12u/24u in clkgen, the early copy in r2r_dac with them; doc/failures/clkgen.md), which widened devices that are off in power-down; the split by device was not run, so this cause is likely, not measured. The row is missed by 1.44 uA, and the causes in the table above stand. The run took about 10 minutes of wall time beside ``make chain-from-pd`` and ``make chain`` on the same machine.
