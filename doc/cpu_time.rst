CPU time of the benches
=======================

.ci/run must finish within 30 minutes on 8 cores. signoff runs up to eight simulations at once for the rows, then all faults at once, each on 8 divided by the number of faults cores, so the wall time is about the rows' CPU time over 8, plus the slowest fault, plus the build and the tests. Each bench has a CPU target at tt below, and the model fault r2r_msb_leg_length fails the row inl_nominal, which reruns four model runs instead of the eighty of inl.

Each measured figure is the user CPU time of one ``signoff sim signoff/bonhold.toml BENCH --corner tt`` run (``--samples 0`` for the sampled benches), taken with ``/usr/bin/time`` while other simulations shared the 8-core machine (a load of 4 to 10), so a run alone is faster and two runs of one deck can differ by 20 %. Every ngspice run uses one thread. In the tables before the section The four drawn cells, ota and sdh_network are simulated from their extracted layouts, r2r_dac, clkgen and the sequencer's cells from their schematics.

Targets
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in ``signoff run``
     - Target at tt (s)
     - Measured at tt (s)
     - Run
   * - model (three block decks and the Python model)
     - 80 for inl, 4 for inl_nominal, and 4 for the fault r2r_msb_leg_length
     - 20 a run
     - 34 to 45 (ss_cold 30 to 36, ss_hot 48 to 49, ff_hot 39 to 40), the sum of the model's cpu.txt
     - commit 0a69550, 0.2 ohm on each reference route
   * - midscale (one sample)
     - 30 mismatch samples at tt
     - 70
     - 110
     - commit 431c62d
   * - wake
     - 4 corners
     - 250
     - 836
     - commit 431c62d
   * - chain_step
     - 4 corners
     - 300
     - 599
     - commit 431c62d
   * - chain_seq
     - tt
     - 330
     - 327
     - the table before the targets
   * - ramp16 (block runs, then the chain on the 16-code ramp)
     - tt
     - 400
     - 326, of which the chain 288 and the model's decks 35
     - commit 431c62d
   * - loop, ota_ac, clkgen_timing, sdh_static, r2r_dc, r2r_delay, ota_gain, seq_tb, seq_reset, seq_flow
     - about 40, with the fault clkgen_late_early_phase
     - about 1300 together
     - about 1320 together (below)
     - the table before the targets

The block benches were timed one run each, before the targets: loop 62 s, ota_ac 79 s (both with the extracted core), clkgen_timing 61 s, sdh_static 10 s, r2r_dc 18 s, r2r_delay 19 s and ota_gain 4 s (schematics), seq_tb and seq_reset below 1 s, and seq_flow 60 s. The analog block benches run at 4 corners each and clkgen_timing at 4 more for its fault, the sequencer's benches once and seq_tb again for its fault.

Model decks
-----------

.. list-table::
   :header-rows: 1

   * - Deck
     - Before, tt
     - Before, ss_cold
     - Now, tt
     - Now, ss_cold
     - Now, ss_hot
     - Now, ff_hot
   * - ladder.sp
     - 81.6
     - 88.3
     - 0.7 to 1.2
     - 0.7 to 1.1
     - 0.6 to 0.7
     - 0.6 to 0.8
   * - ota.sp
     - 7.3
     - 8.2
     - 3.6 to 5.2
     - 3.5 to 4.5
     - 3.1 to 3.2
     - 2.7 to 3.7
   * - buffer.sp
     - 24.6
     - 27.3
     - 29.7 to 38.4
     - 25.7 to 30.9
     - 44.0 to 44.8
     - 35.0 to 35.1
   * - Python
     - 0.3
     - 0.3
     - 0.3
     - 0.2 to 0.3
     - 0.2 to 0.3
     - 0.2 to 0.3

The model bench writes each deck's CPU time to cpu.txt in its run folder. "Before" is commit 1f22784, "now" commit 0a69550, in each case ``signoff sim signoff/bonhold.toml model --corner CORNER --samples 0``, and the ranges span the runs made for this table. The ladder deck now holds r2r_dac_ladder alone with its switch inputs at the rails, so no gate chain flips between DC points, and it runs its 256 points twice (with and without the reference routes). Its levels without the routes agree with the old deck's within 0.17 uV at tt. The OTA deck brackets the output's range in two short sweeps of 31 and about 60 points before its 250-point sweep, against 601 and 1000 points before. Its iterations fell from 4637 to 2786.

The model's figures did not move. At tt and ss_cold the new OTA and buffer decks give inl_lsb, offset_mv, f20_mv and the six charges to the printed digits of the old ones, and ota_match_uv within 0.003 uV. The ladder's INL with the routes shorted is 0.18499 LSB at tt and 0.15719 LSB at ss_cold, against ladder_inl_lsb of the old deck, 0.18496 and 0.15719. inl_lsb itself rose from 0.194 to 0.200 LSB at tt and from 0.156 to 0.161 LSB at ss_cold, which is the 0.2 ohm of each route.

The buffer deck is what is left. Its one 205 ns transient needs 2000 timepoints and about 8400 Newton iterations, 90 % of its time in loading the 350 devices of the extracted ota and sdh_network and of clkgen. About 1300 of the timepoints lie in the 1.5 ns after each of the eight CLK edges, in steps of about 10 ps, and the eight edges are the fewest that give each branch three sampled levels after a previous hold. Attempts on the deck at tt:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Iterations
     - Figures against the committed deck
   * - the committed deck, 0.25 ns largest step
     - 8452
     -
   * - 0.5 ns largest step
     - 7869
     - held levels up to 44 uV apart, charges up to 0.019 fC, offset_mv 0.021 mV
   * - 1 ns largest step
     - 7434
     - f20_mv 0.007 mV (4 %) higher
   * - ``option trtol=14``
     - 7120
     - f20_mv 0.029 mV (18 %) higher

None is taken, because each moves a figure by more than the deck's own 0.04 mV step error and saves at most 16 % of the iterations.

Chain benches
-------------

Each chain bench saves only the nodes that scripts/measure.py and its own measures read, and runs only as long as its figures need. midscale ends after five holds from the first valid one (two whole CLK periods, 205 ns against 305 ns) and wake two whole holds after the second READY (2110 ns against 2205 ns). chain_step already ends with the hold of its last code. Figures at tt, nominal sample:

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Before
     - After
   * - chain_step
     - settle_lsb, level_err_mv, memory_lsb, branch_mv, overshoot_pct, power_mw
     - 0.084362, 1.3025, 0.09106, 0.31461, 4.0567, 1.0412
     - the same, every VOUT sample equal
   * - midscale
     - offset_mv, f20_mv, glitch_mv, glitch_area_mv
     - -0.93944, 0.16945, 28.78, -0.33733
     - -0.9541, 0.17545, 28.78, -0.3351
   * - wake
     - wake_us, ipd_ua, wake_vout_min_v, wake_vout_max_v
     - 0.75335, 1.1394, 0.31174, 0.83328
     - the same

.. list-table::
   :header-rows: 1

   * - Bench
     - Before (s)
     - After (s)
   * - chain_step
     - 543
     - 599
   * - midscale
     - 164
     - 110
   * - wake
     - 802
     - 836

"Before" is commit 1f22784 for chain_step and wake, and for midscale the same tree with the saves but the old end (the saves alone change nothing in a waveform). The held levels of midscale differ by up to 0.03 mV from hold to hold at a constant code (branch B alternates between two levels with a period of four samples, and the first valid hold of branch A lies 0.035 mV low), so the mean over five holds moves offset_mv by 0.015 mV and f20_mv by 0.006 mV against the mean over nine. glitch_mv does not move. wake's figures come from the first 2110 ns, which both runs simulate alike. At ss_cold the trimmed wake (commit 431c62d) gives wake_us 0.7575 us, ipd_ua 0.966 uA and VOUT from 0.378 to 0.825 V, and takes 946 s.

None of the three meets its target, and midscale comes closest, at 110 s against 70. chain_step has no time to cut, and the saves change the CPU time by less than the spread between runs of one deck. What is left in each chain bench is the transient itself: chain_step takes 18584 timepoints, of which 10072 are held to the 0.1 ns largest step between the CLK edges, and wake 29924. A 0.25 ns largest step (``.tran 0.1n 1105n 0 0.25n``) cut chain_step to 12570 timepoints, but its CPU time only to 503 s, because most of the time goes into the iterations at the edges, and it moved settle_lsb from 0.0844 to 0.0964 LSB and overshoot_pct from 4.06 to 4.67 %, so it is not taken. The same largest step in wake (``.tran 0.1n 2110n 0 0.25n``) cut it to 18107 timepoints and 593 s, still over its target, with wake_us unchanged, VOUT's range within 0.03 mV and ipd_ua at 1.1497 against 1.1394 uA. It is not taken either.

The four drawn cells
--------------------

r2r_dac and clkgen were timed on their extracted netlists before their layout keys went in, with the key in a scratch copy of the configuration (``signoff sim`` at tt, machine shared). Magic extracts every finger as a device of its own, which made the extracted benches three to ten times slower than the schematic, so the sign-off now simulates Magic's extraction with the parallel fingers merged (scripts/merge_fingers.py, doc/failures/layout.md).

.. list-table::
   :header-rows: 1

   * - Bench at tt
     - Schematic cells (s)
     - Magic's extraction (s)
     - Fingers merged (s)
   * - r2r_dc, r2r_dac extracted
     - 80
     - 781
     - 76
   * - r2r_delay, r2r_dac extracted
     - 19
     - 61
     - 28
   * - clkgen_timing, clkgen and sdh_network extracted
     - 61
     - 247
     - about 67 (267 s for four runs at ff_hot and ss_hot with r2r_delay)
   * - chain_step, ota, sdh_network and r2r_dac extracted
     - 447 (ota and sdh_network extracted)
     - 1344
     -
   * - chain_step, ota, sdh_network and clkgen extracted
     -
     - 609
     -
   * - chain_step, the four cells extracted
     -
     - 1164
     - 502
   * - model, the four cells extracted (tt and ss_hot together, two runs)
     -
     -
     - 46

The runs of Magic's extraction and of the merged netlists of chain_step are those of the table in doc/failures/layout.md. The chain benches and the model's buffer deck all run on the merged netlists in the sign-off.

The drawn macro
---------------

Every chain bench now simulates the drawn macro's extraction, with the routed sequencer's cells extracted as well (1053 devices once the fingers are merged, against 567 in the four cells alone). chain_step was timed on it before its layout key was committed: 429 s of user CPU at tt (``/usr/bin/time signoff sim signoff/bonhold.toml chain_step --corner tt --samples 0``, the key in the working tree, other simulations sharing the machine at a load of about 5), against 344 s with the four cells extracted and estimated wires in the .ci/run of commit 67eebbb. chain_seq took 463 s of wall time in the same conditions.

.ci/run on a clean clone of commit f6715ca with HOME unset took 1931 s and ended with exit 0. Two characterisation runs of the Liberty view (benches/views.toml, outside CI) shared the machine throughout, so the machine carried ten simulations at once where CI has eight. The run folders of the spec check give each bench's time, first to last file:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Target at tt (s)
     - At tt (s)
     - Every run together (s)
   * - model
     - 84
     - 20 a run
     - 18 (every run 10 to 21)
     - 1224
   * - midscale
     - 30 samples at tt
     - 70 a run
     - 82 to 136
     - 3146
   * - wake
     - 4
     - 250
     - 896 (895 to 943 at the other corners)
     - 3641
   * - chain_step
     - 4
     - 300
     - 641 (628 to 644)
     - 2554
   * - chain_seq
     - 1
     - 330
     - 593
     - 593
   * - ramp16
     - 1
     - 400
     - 384
     - 384
   * - clkgen_timing, loop, ota_ac, ota_gain, r2r_dc, r2r_delay, sdh_static, seq_flow, seq_tb, seq_reset
     - 31
     - about 1300 together
     - 85, 10, 18, 2, 64, 19, 12, 1, below 1, below 1
     - 740

These figures come from the .ci/run of commit 5fdc972, which differs from f6715ca only in the build step of the fault r2r_msb_leg_length and in flow/run.sh's handling of a parallel make; its spec check took 1640 s and its whole run 2027 s. The four chain benches take 1.3 to 2.0 times their time in the .ci/run of commit 67eebbb, of which the load accounts for part; how much was not measured apart. wake at 0.9 ks is the longest single run, so the spec check cannot end before it, and ci_time is back in signoff/pending.

The .ci/run of commit 67eebbb
-----------------------------

.ci/run on a clean clone of commit 67eebbb, with HOME unset and nothing else running, took 1269 s (21 minutes) and ended with exit 0, within the 30-minute aim; ci_time left signoff/pending. The four analog cells were simulated from Magic's extraction with the fingers merged. The seconds of the checks are those of report.json, the seconds of each fault the times of its run folder's files, from the patch to the end of its run.

.. list-table::
   :header-rows: 1

   * - Part of .ci/run
     - Seconds
   * - apt, pip, the four layouts, ``make all`` (the sequencer, the tables, the extraction and the merge of the four cells) and ``make test`` (103 tests)
     - about 130
   * - the spec check of ``signoff run signoff/bonhold.toml`` (the rows)
     - 944
   * - the faults check of ``signoff run signoff/bonhold.toml``
     - 122
   * - fault r2r_msb_leg_length (r2r_dac redrawn and extracted, row inl_nominal, four model runs)
     - 34
   * - fault clkgen_late_early_phase (clkgen redrawn and extracted, row clk_early_lead at four corners)
     - 121
   * - fault seq_one_stage_sync (row seq_bench)
     - 1
   * - ``signoff run signoff/bonhold.toml``, as .ci/run prints it
     - 1066
   * - ``signoff run signoff/bonhold_core.toml``, as .ci/run prints it
     - 73
   * - all of .ci/run
     - 1269

The run folders of the spec check give the time of each bench: the time from the first to the last file of each folder, with eight runs at once on the 8 cores, so close to the CPU time of one run. They add up to 7021 s, which over 8 cores is 878 s of the 944.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Target at tt (s)
     - At tt (s)
     - Every run together (s)
   * - model
     - 84
     - 20 a run
     - 10 (samples at tt 9 to 16, every run 9 to 16)
     - 897
   * - midscale
     - 30 samples at tt
     - 70 a run
     - 52 to 66
     - 1745
   * - wake
     - 4
     - 250
     - 479 (464 to 494 at the other corners)
     - 1911
   * - chain_step
     - 4
     - 300
     - 344 (342 to 351)
     - 1385
   * - chain_seq
     - 1
     - 330
     - 317
     - 317
   * - ramp16
     - 1
     - 400
     - 194
     - 194
   * - clkgen_timing, loop, ota_ac, ota_gain, r2r_dc, r2r_delay, sdh_static, seq_flow (seq_tb and seq_reset below 1 s)
     - 30
     - about 1300 together
     - 64, 9, 10, 2, 47, 13, 9, 52
     - 572

model, midscale, chain_seq and ramp16 meet their targets, and the block benches take less than half of theirs. wake and chain_step do not: both are transients over the whole chain, and the attempts above on their largest step are not taken. Together they take 3296 s of the 7021, and the wake at four corners is the longest single run, so the spec check cannot end before about 490 s whatever the other benches take. The model runs went from 34 to 45 s (commit 0a69550, shared machine) to 9 to 16 s. Most of the change is the buffer deck, 8.2 s at tt in this run (its cpu.txt) against 29.7 to 38.4 s: it now loads the merged netlists, which hold 47 devices of ota against Magic's 192 fingers, 83 of sdh_network against 137 and 134 of clkgen against 298. How much of the change is the machine's load was not measured.

History
-------

The whole ``signoff run signoff/bonhold.toml`` in CI is timed by .ci/run and printed at its end. On a clean clone on this 8-core machine, with ota and sdh_network extracted and before the model, it took 1634 s and ``signoff run signoff/bonhold_core.toml`` 32 s, and all of .ci/run, with the build, the layouts and the project's tests, 1856 s, about 1 minute over the 30-minute aim.

With the model, ramp16 and the model fault on the row inl, .ci/run on a clean clone of the tree before the fix of clkgen_timing at ss_cold (HOME unset, red for that bench) took 5689 s: ``signoff run signoff/bonhold.toml`` 5446 s, of which its spec check 2446 s and its faults check 3000 s, most of that the 80 model runs of the fault r2r_msb_leg_length, and ``signoff run signoff/bonhold_core.toml`` 30 s.

.ci/run on a clean clone of commit 1176582 (HOME unset, exit 0) took 5156 s: ``signoff run signoff/bonhold.toml`` 4933 s, of which its spec check 2254 s and its faults check 2678 s, and ``signoff run signoff/bonhold_core.toml`` 27 s. During that run one more simulation at a time ran beside it.

.ci/run on a clean clone of commit cc1b75e (HOME unset, exit 0), with nothing else running, took 4983 s: ``signoff run signoff/bonhold.toml`` 4768 s, of which its spec check 2064 s and its faults check 2702 s, and ``signoff run signoff/bonhold_core.toml`` 39 s.

Attempts on the old ladder deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's ladder deck used to sweep the whole r2r_dac, and spent its time where one code bit's gate chain flipped from one DC point to the next: at tt and ss_cold the point after such a flip converged only through dynamic gmin stepping (129 of the 256 points at both corners), while at ss_hot and ff_hot only the first point needed it. Each figure below is the wall time of that deck alone on the run folders of ``signoff sim signoff/bonhold.toml model --samples 0`` (commit 1176582), rerun by hand with ``PDK=ihp-sg13g2 ngspice -b run.sp`` while .ci/run used the other cores.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - Levels against the deck of that commit
   * - that deck, Gray order (binary order took 117 s at tt)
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

No variant was faster at both tt and ss_cold. The deck that drives r2r_dac_ladder's switch inputs from the rails replaced it.
