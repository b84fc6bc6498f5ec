Chain run from power-down
=========================

The chain benches other than wake start the sequencer in its run state by initial conditions. One run at typical starts at PD high instead and must give the same figures (Design review, cases R7 and R16). It is a make target outside CI:

::

    make chain-from-pd

which runs ``signoff sim benches/chain_from_pd.toml chain_from_pd --corner tt --out build/chain_from_pd``. benches/chain_from_pd.toml is a configuration of its own with the typical corner, the cells and this one bench; it includes no locked limits and holds no rows, so the comparison below is made by hand against the specification's rows.

The deck starts from the operating point at PD high with no run-state initial conditions, releases PD at 102 ns, 3 ns before a CLK edge, and lets the sequencer wake the chain (release synchroniser, twelve CLK cycles of unity gain, READY). The step pattern of chain_step follows 1000 ns (20 CLK periods) late, written by the same generator, so every code meets the same CLK edge parity and branch. ``scripts/measure.py step --start 1000e-9`` measures the record from 1000 ns on as chain_step's record from 0 ns, after it checks that the operating point at PD high converged and that UG and READY sat at a rail at t = 0, and it fails unless READY = 1 and UG = 0 from 1000 ns to the end. Power is averaged over the same 16 CLK periods of the pattern.

Results
-------

All three runs simulate ota and sdh_network from their extracted layouts, and r2r_dac, clkgen and the sequencer's standard-cell netlist from their schematics, at tt with no mismatch. chain_step is ``signoff sim signoff/bonhold.toml chain_step --corner tt``, once on the tree before the power-down park (Design review, case R15) and once after it. chain_from_pd is ``make chain-from-pd`` after the park.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row, the specification's limit
     - chain_step, before the park
     - chain_step, after the park
     - chain_from_pd, after the park
     - State
   * - settle_lsb
     - settle, at most 0.5 LSB
     - 0.0858
     - 0.0849
     - 0.0850
     - met, same
   * - settle_ns
     - (printed beside settle)
     - 8.58
     - 8.58
     - 8.57
     - same
   * - level_err_mv
     - function_corners, at most 10 mV
     - 1.584
     - 1.585
     - 1.573
     - met, same
   * - memory_lsb
     - memory, at most 0.5 LSB (the project's row)
     - 0.404
     - 0.413
     - 0.411
     - met, same
   * - branch_mv
     - (printed beside memory)
     - 0.140
     - 0.151
     - 0.147
     - same
   * - overshoot_pct
     - step_overshoot, at most 9 % (the project's row)
     - 4.117
     - 4.117
     - 4.110
     - met, same
   * - power_mw
     - power, at most 2.5 mW
     - 1.0399
     - 1.0399
     - 1.0400
     - met, same

Every figure of the run from power-down lies within its row and within 0.012 mV of level error, 0.002 LSB of memory and settle and 0.01 % of overshoot of chain_step on the same tree. The park changes only static gates in the run state, and chain_step moved by no more than 0.009 LSB (14 uV) of memory with it. UG rose at 205 ns and fell at 805 ns, READY rose at 855 ns, 145 ns before the pattern, and VOUT held code 128 at 0.599 V from the end of unity gain. The run took 15 minutes of wall time on the shared machine.

Not covered: the run is made at typical only and with no mismatch, as Architecture, section Benches and figures, plans it; at the other corners the chain benches start from the run state alone.

With the four cells drawn, UG set by PD and CLAMP
-------------------------------------------------

PD now sets UG, and the sequencer's CLAMP holds VOUT on VREFL until the release has passed the synchroniser (design review R21). ``make chain-from-pd`` on commit 67eebbb, with r2r_dac, ota, sdh_network and clkgen all from their extracted layouts with the fingers merged, against chain_step at tt of the .ci/run of the same commit:

.. list-table::
   :header-rows: 1

   * - Figure
     - chain_step, .ci/run of commit 67eebbb
     - chain_from_pd, commit 67eebbb
   * - settle_lsb
     - 0.0590
     - 0.0590
   * - level_err_mv
     - 0.845
     - 0.843
   * - memory_lsb
     - 0.120
     - 0.129
   * - branch_mv
     - 0.227
     - 0.234
   * - overshoot_pct
     - 3.683
     - 3.682
   * - power_mw
     - 1.043
     - 1.043

Every figure lies within its row. memory_lsb moved by 0.009 LSB (14 uV), and the others by at most 0.002 mV, 0.007 mV of branch step or 0.001 %. UG was high from the operating point and fell at 805.6 ns, READY rose at 855.5 ns, and VOUT stayed within 0.393 to 0.832 V from the release at 102 ns to the pattern and held code 128 at 0.599 V before it. The run took 8 minutes of wall time beside ``make pd-breakdown`` and ``make chain`` on the same machine.
