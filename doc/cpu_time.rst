CPU time of the benches
=======================

Each figure is the user CPU time of one ``signoff sim signoff/bonhold.toml BENCH --corner tt`` run on the schematic, taken with ``/usr/bin/time`` while other simulations shared the 8-core machine, so a run alone is somewhat faster. Every ngspice run uses one thread. The block benches marked (block) were timed the same way during block design.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU at tt (s)
     - Runs in ``signoff run``
   * - chain_step
     - 445
     - 4 corners, and none of the faults
   * - chain_step, ota and sdh_network extracted (``signoff sim`` with their layout keys, before the keys were committed)
     - 447
     - 4 corners, in place of the schematic run
   * - chain_seq
     - 327
     - tt
   * - midscale (one sample)
     - 140
     - 30 mismatch samples at tt
   * - wake
     - 564
     - 4 corners
   * - loop, eight copies of the core (before the two-copy deck)
     - 43
     - none now
   * - loop, two copies, schematic
     - 16
     - none, the sign-off simulates the extracted core
   * - loop, two copies, ota and sdh_network extracted
     - 62
     - 4 corners
   * - model, one corner and mismatch sample (three block runs and the Python model)
     - about 90 at tt and ss_cold, about 50 at ss_hot and ff_hot (wall time of runs three at a time)
     - 20 mismatch samples at 4 corners (80 runs), and 80 more for the fault r2r_msb_leg_length
   * - the ladder deck of the model alone, tt
     - 60 (52930 Newton iterations over the 256 DC points; 117 s in binary order)
     - within each model run
   * - ramp16 (the block runs, then the chain on the 16-code ramp, extracted core)
     - about 490, the chain about 320 (wall time, machine shared)
     - tt
   * - clkgen_timing (block)
     - 61
     - 4 corners, and 4 more for the fault clkgen_late_early_phase
   * - sdh_static (block)
     - 10
     - 4 corners
   * - ota_gain (block)
     - 4
     - 4 corners
   * - ota_ac (block)
     - 15
     - none, the sign-off simulates the extracted ota
   * - ota_ac, ota extracted
     - 79
     - 4 corners
   * - r2r_dc (block)
     - 18
     - 4 corners
   * - r2r_delay (block)
     - 19
     - 4 corners
   * - seq_tb, seq_reset
     - below 1
     - once, and seq_tb again for the fault seq_one_stage_sync
   * - seq_flow
     - 60
     - once

The whole ``signoff run signoff/bonhold.toml`` in CI is timed by .ci/run and printed at its end. On a clean clone on this 8-core machine, with ota and sdh_network extracted, it took 1634 s and ``signoff run signoff/bonhold_core.toml`` 32 s, and all of .ci/run, with the build, the layouts and the project's tests, 1856 s, about 1 minute over the 30-minute aim. In the work-tree run of the same tree the four wake runs on the extracted core were the last benches to finish.

With the model, ramp16 and the model fault, .ci/run on a clean clone of commit 1bb5323 (HOME unset) took 5689 s: ``signoff run signoff/bonhold.toml`` 5446 s, of which its spec check 2446 s and its faults check 3000 s, most of that the 80 model runs of the fault r2r_msb_leg_length, and ``signoff run signoff/bonhold_core.toml`` 30 s. That is more than three times the 30-minute aim. The ladder deck's 256 DC points are the largest part of each model run.

