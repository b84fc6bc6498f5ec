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

With the model, ramp16 and the model fault, .ci/run on a clean clone of the tree before the fix of clkgen_timing at ss_cold (HOME unset, red for that bench) took 5689 s: ``signoff run signoff/bonhold.toml`` 5446 s, of which its spec check 2446 s and its faults check 3000 s, most of that the 80 model runs of the fault r2r_msb_leg_length, and ``signoff run signoff/bonhold_core.toml`` 30 s. That is more than three times the 30-minute aim. The ladder deck's 256 DC points are the largest part of each model run.

.ci/run on a clean clone of commit 1176582 (HOME unset, exit 0) took 5156 s: ``signoff run signoff/bonhold.toml`` 4933 s, of which its spec check 2254 s and its faults check 2678 s, and ``signoff run signoff/bonhold_core.toml`` 27 s. During that run one more simulation at a time ran beside it for the records in doc/pd_current.rst and below.

.ci/run on a clean clone of commit cc1b75e (HOME unset, exit 0), with nothing else running, took 4983 s: ``signoff run signoff/bonhold.toml`` 4768 s, of which its spec check 2064 s and its faults check 2702 s, and ``signoff run signoff/bonhold_core.toml`` 39 s.


Attempts on the ladder deck
---------------------------

The ladder deck spends its time where one code bit's gate chain flips from one DC point to the next: at tt and ss_cold the point after such a flip converges only through dynamic gmin stepping (129 of the 256 points at both corners), while at ss_hot and ff_hot only the first point needs it. Each figure below is the wall time of the deck alone on the run folders of ``signoff sim signoff/bonhold.toml model --samples 0`` (commit 1176582), rerun by hand with ``PDK=ihp-sg13g2 ngspice -b run.sp`` while .ci/run used the other cores, so the figures are slower than a run alone.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - Levels against the committed deck
   * - the committed deck, Gray order (binary order took 117 s at tt)
     - 79 s, 129 gmin steppings
     - 78 s, 129
     -
   * - ``option gmin=1e-10``
     -
     - 78 s, 129
     - equal
   * - ``option itl2=400``; ``itl2=15``; ``gminfactor=100``; ``gminfactor=100 itl2=15``
     - 193 s, 129 (itl2=400)
     - 83, 90 and 97 s, 129 each
     - equal
   * - the code bit that flips ramped in sub-steps of 1/8 of the supply, the integer points kept
     - 20 s, 1
     - 185 s, gmin stepping at most sub-steps
     - within 1e-5 uV at tt
   * - the same in sub-steps of 1/4
     - 83 s, 129
     -
     - equal at tt
   * - the same in sub-steps of 1/2
     - 13 s, 1
     - 121 s, gmin stepping at most sub-steps
     - within 0.13 uV at tt

No variant is faster at both tt and ss_cold, so the committed deck stands. Before the model, .ci/run took 1856 s; the 160 model runs add at least 1000 s on 8 cores even at the 50 s of a hot corner, so the 30-minute aim cannot be held with the specification's 20 samples at 4 corners and a model fault that reruns them. The miss stands in signoff/pending as ci_time.
