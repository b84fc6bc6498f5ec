Liberty view
============

The Liberty view gives the accelerator's timing tools the digital side of bonhold: the direction and
capacitance of every pin, CLK as the clock, the setup and hold of each D pin against both CLK edges, READY's
delay from the CLK edge that raises it, and the recovery of PD against CLK. The analog pins are listed with
their direction only. There is one library for the slow corners, each figure the worse of ss_cold and ss_hot,
and one for the fast corner, ff_hot, with the corners' process, supply and temperature as in
signoff/bonhold_core.limits.toml.

``scripts/characterise.py run`` (``make liberty-char``, outside CI) runs the benches of benches/views.toml and
writes benches/liberty_results.json, which is committed and says that it is generated.
``scripts/write_liberty.py`` (``make liberty``) writes the libraries from it into build/views, where they are
never committed. The cell's area is the bounding box of build/layout/bonhold.gds, or a figure given with
``--area`` where there is no GDS.

.. list-table::
   :header-rows: 1

   * - Library
     - Corners
     - Process, supply, temperature
   * - bonhold_ss_1p08V_m20C_105C
     - ss_cold and ss_hot, the worse of each figure
     - ss, 1.08 V, -20 C and 105 C (nom_temperature 105)
   * - bonhold_ff_1p32V_105C
     - ff_hot
     - ff, 1.32 V, 105 C

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction in Liberty
     - Timing
   * - D0 to D7
     - input
     - setup_rising, hold_rising, setup_falling, hold_falling against CLK
   * - CLK
     - input, ``clock : true``
     - related pin of every arc
   * - PD
     - input
     - recovery_rising against CLK (fall_constraint, since the release is PD falling)
   * - READY
     - output
     - rising_edge from CLK (cell_rise, rise_transition), clear from PD (cell_fall, fall_transition)
   * - VREFH, VREFL, VCM, IBIAS
     - input, ``is_analog : true``
     - none
   * - VOUT
     - output, ``is_analog : true``
     - none
   * - VDD, VSS
     - pg_pin, direction input
     - primary power and ground

Definitions
-----------

Every time is taken at 50 % of the supply, and transitions from 20 % to 80 %. CLK and D come from sources
with 0.2 ns edges through 100 ohm, as in benches/chain_fixture.spice, so the constraint tables are scalars at
that slew.

The DAC takes a new code after each CLK edge. The code that D holds just before an edge is sampled by the
branch whose sample ends at that edge and is held at VOUT for the next 25 ns. The setup and hold of D against
that edge bound the window of D-change times in which a full-scale code change still gives the right held
level within 0.5 LSB (0.78125 mV) at the sample it is meant for, and leaves the sample before it unchanged
within 0.5 LSB. The right level is the mean held level of reference samples of the same branch, previous code
and code whose D changed 0.5 ns after the edge before. A setup trial changes D a time s before the edge that
ends its sample and compares that sample's held level, averaged from 14 to 24 ns after the edge, with its
reference. A hold trial changes D a time h after the edge that ends the previous sample (negative before it)
and compares that previous sample with its reference. setup_rising and hold_rising are those of the sample
that ends at the rising edge; rise_constraint is D rising (code 0 to 255), fall_constraint D falling. All
eight bits switch together, which is the largest step and the latest bit, so every D pin carries the same
figures. Hold figures are negative, because r2r_dac delays every bit past the opening of the ending sample's
VCM switch.

PD releases through the sequencer's two-flop synchroniser, which rtl/seq.sv clocks on the rising edge of CLK,
as does the stock flow's netlist of the drawn sequencer (release_sync[0] and release_sync[1] on a leaf of CLK's
clock tree). A rising edge counts the release when CLAMP, the inverse of the synchroniser's second stage, falls
after the next rising edge. The recovery is the least release time before the edge at which that edge and
every later release time counts it.

READY rises on the rising edge of CLK fifteen periods after the edge that counted the release. Its delay runs
from that CLK edge, at 5 fF (the fixture's load) and at 50 fF of cparasitic, whose value the corners' cap
setting scales by 0.9 (ff_hot) or 1.1 (ss_cold, ss_hot). PD rising clears READY.

Pin capacitance is charge over swing: the charge that the pin's source gives on one edge, divided by the
supply, from 0.5 ns before the edge to 4 ns after it, in the run state. The capacitance in the library is the
larger of the rising and falling figures, and both are given as rise_capacitance and fall_capacitance.

Benches
-------

Each bench is a plain ngspice deck on the whole chain: it includes cells/bonhold.spice and
benches/chain_fixture.spice, as benches/chain_step.sp does, and its pattern from benches/patterns, which
``scripts/characterise.py patterns`` writes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Trials
   * - liberty_data
     - 1106 ns from build/seq/seq_run.ic, 44 samples, every one a full-scale step
     - two setup offsets and three hold offsets for each edge and direction of D, 20 trials a run
   * - liberty_pd
     - 1485 ns from PD high: six releases, each asserted again 60 ns later, then a whole wake and a clear
     - six release offsets a run; READY's load is 5 fF in the first run and 50 fF in the second
   * - liberty_cap
     - 306 ns from build/seq/seq_run.ic
     - one rising and one falling edge on each D pin alone, one CLK edge of each kind

The trials of liberty_data lie on samples whose neighbours take safe changes, and the samples of each block
start and end with references, so a reference after the trials that moved from its class's mean would show
that a trial disturbs the samples after it. Each run records the largest such shift as reference_spread_lsb,
which must stay within 0.1 LSB. A hold trial is followed by a check sample, whose own change came with the
trial, before the edge that starts its sampling. Its shift (check_shift_lsb) is recorded too but not bound,
since it follows that earlier change and not the previous sample: at ff_hot it is 0.12 LSB even where the
hold-tested sample before it moved by less than 0.001 LSB.

Every search is bounded by a count of runs. liberty_data runs at most three rounds at each corner, and stops
when every setup search has its limit inside 0.5 ns and every hold search inside 0.15 ns. Each round places
its trials inside the last bracket, or where the two nearest points say that the limit lies. The limit is
the offset at which the error crosses 0.5 LSB, taken log-linearly between the bracket's ends for setup (the
settling is exponential) and linearly for hold. liberty_pd runs twice at each corner, the second run's six
releases splitting the first run's bracket. liberty_cap runs once at each corner. A run in build/liberty/RUN
is taken again with ``--reuse`` only where the configuration, the deck, its pattern and a digest of every
netlist that it reads are the same.

Netlist
-------

Every figure below comes from the extracted macro: benches/views.toml lists bonhold with its layout and
extracted netlist, so the decks simulate build/merged/bonhold.spice in place of the four blocks and the
sequencer that cells/bonhold.spice joins, with the wires between them extracted and no estimated wire load.
``scripts/characterise.py`` copies that netlist and the sequencer's netlist that signoff holds it against into
build/liberty/netlist at its start, points the configuration's ``macro`` and ``seq`` at the copies with
``-D``, and records the macro's digest in the results file. The figures were made on the extraction built
for commit c83d168 (build/merged/bonhold.spice, sha256 069467b1a6089...). Without the macro's [[cell]] block
in benches/views.toml the same benches run on the extracted blocks joined by cells/bonhold.spice, and the
results file then says so.

Results
-------

The figures of benches/liberty_results.json, from ``scripts/characterise.py run`` on the extracted macro. A
run named data_ss_hot_r2 is the second round of liberty_data at ss_hot, in build/liberty/data_ss_hot_r2. Each
slow figure is the worse of ss_cold and ss_hot, which the corner column names.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow (ns)
     - Corner
     - Runs
     - Fast (ns)
     - Runs
   * - setup_rising, D rising
     - 14.870
     - ss_hot
     - data_ss_hot_r1, data_ss_hot_r2, data_ss_hot_r3
     - 9.974
     - data_ff_hot_r1, data_ff_hot_r2, data_ff_hot_r3
   * - setup_rising, D falling
     - 14.164
     - ss_hot
     - data_ss_hot_r1, data_ss_hot_r2, data_ss_hot_r3
     - 9.573
     - data_ff_hot_r1, data_ff_hot_r2, data_ff_hot_r3
   * - hold_rising, D rising
     - -1.450
     - ss_cold
     - data_ss_cold_r1, data_ss_cold_r2
     - -0.948
     - data_ff_hot_r1, data_ff_hot_r2, data_ff_hot_r3
   * - hold_rising, D falling
     - -0.930
     - ss_cold
     - data_ss_cold_r1, data_ss_cold_r2
     - -0.658
     - data_ff_hot_r1, data_ff_hot_r2, data_ff_hot_r3
   * - setup_falling, D rising
     - 14.874
     - ss_hot
     - data_ss_hot_r1, data_ss_hot_r2, data_ss_hot_r3
     - 10.005
     - data_ff_hot_r1, data_ff_hot_r2, data_ff_hot_r3
   * - setup_falling, D falling
     - 14.250
     - ss_hot
     - data_ss_hot_r1, data_ss_hot_r2, data_ss_hot_r3
     - 9.575
     - data_ff_hot_r1, data_ff_hot_r2, data_ff_hot_r3
   * - hold_falling, D rising
     - -1.380
     - ss_cold
     - data_ss_cold_r1, data_ss_cold_r2
     - -0.907
     - data_ff_hot_r1, data_ff_hot_r2, data_ff_hot_r3
   * - hold_falling, D falling
     - -0.831
     - ss_cold
     - data_ss_cold_r1, data_ss_cold_r2
     - -0.552
     - data_ff_hot_r1, data_ff_hot_r2, data_ff_hot_r3
   * - recovery_rising of PD
     - 0.214
     - ss_cold and ss_hot alike
     - pd_ss_cold_r1, pd_ss_cold_r2, pd_ss_hot_r1, pd_ss_hot_r2
     - 0.086
     - pd_ff_hot_r1, pd_ff_hot_r2
   * - CLK to READY rising, 5 fF
     - 1.182
     - ss_cold
     - pd_ss_cold_r1
     - 0.509
     - pd_ff_hot_r1
   * - CLK to READY rising, 50 fF
     - 1.391
     - ss_cold
     - pd_ss_cold_r2
     - 0.587
     - pd_ff_hot_r2
   * - READY rise transition, 5 fF
     - 0.137
     - ss_hot
     - pd_ss_hot_r1
     - 0.061
     - pd_ff_hot_r1
   * - READY rise transition, 50 fF
     - 0.443
     - ss_hot
     - pd_ss_hot_r2
     - 0.177
     - pd_ff_hot_r2
   * - PD to READY falling (clear), 5 fF
     - 1.110
     - ss_cold
     - pd_ss_cold_r1
     - 0.492
     - pd_ff_hot_r1
   * - PD to READY falling (clear), 50 fF
     - 1.283
     - ss_hot
     - pd_ss_hot_r2
     - 0.562
     - pd_ff_hot_r2
   * - READY fall transition, 5 fF
     - 0.111
     - ss_hot
     - pd_ss_hot_r1
     - 0.053
     - pd_ff_hot_r1
   * - READY fall transition, 50 fF
     - 0.351
     - ss_hot
     - pd_ss_hot_r2
     - 0.152
     - pd_ff_hot_r2

The limit of each constraint lies inside the bracket of its last round, whose ends are in the results file
with every trial's offset and error. The recovery is the passing end of its bracket: at the slow corners the
edge counted a release 0.214 ns before it and missed one 0.193 ns before it, at ff_hot 0.086 ns and 0.064 ns.
The references of every run stayed within 0.025 LSB of their classes' means (reference_spread_lsb), and the
check samples within 0.15 LSB.

Pin capacitance in fF, the larger of the rising and falling figures; the slow figure is the larger of ss_cold
and ss_hot. D and CLK come from liberty_cap (runs cap_ss_cold, cap_ss_hot, cap_ff_hot), PD from the first
liberty_pd run of each corner.

.. list-table::
   :header-rows: 1

   * - Pin
     - Slow (fF)
     - Fast (fF)
   * - D0
     - 23.7
     - 24.7
   * - D1
     - 34.6
     - 35.6
   * - D2
     - 26.8
     - 27.6
   * - D3
     - 38.4
     - 39.4
   * - D4
     - 30.4
     - 31.4
   * - D5
     - 42.9
     - 43.7
   * - D6
     - 34.3
     - 35.1
   * - D7
     - 44.1
     - 45.2
   * - CLK
     - 60.0
     - 61.6
   * - PD
     - 155.9
     - 155.6

The area is that of build/layout/bonhold.gds, 626 um by 405.3 um (253718 um2), as in its LEF. OpenSTA reads
both libraries with no warning (``scripts/read_liberty.sh``, liberty_warnings = 0), and signoff's liberty check
of a scratch configuration with both corners passes (section Judging).

D may change 0 to 5 ns after each CLK edge, which leaves at least 20 ns before the next edge against a setup of
at most 14.87 ns, and a hold of at most -0.55 ns lets D change at the edge itself. The code delay of r2r_dac
makes a falling D reach the ladder sooner than a rising one, so the falling holds are the later ones.

Judging
-------

signoff judges a Liberty file in configurations of kind models, with its liberty check (OpenSTA and Yosys
read it, its conditions and pins agree with the other views), its logic check (the transistors do what Verilog
and Liberty's functions say) and its arcs check (delays, slews, constraints and capacitances against fresh
ngspice runs). A scratch configuration of kind models tried them on bonhold: corner ss_hot with a slow
library written from the test case tests/cases/liberty_results.json in its lib (its values do not bear on
these messages), the cell with its layout and extracted netlist (build/merged/bonhold.spice), the Verilog
model ``model/bonhold.sv`` with ``rtl/seq.sv``, ``bias = {VREFH = "0.8", VREFL = "0.4", VCM = "0.8",
IBIAS = "open", VOUT = "open"}``, ``fixture = "ibias VDD IBIAS 20u"``, ``step_ns = 25``, and in ``vectors`` a
wake of 39 steps (PD high, a CLK period, PD low, sixteen CLK periods, PD high, a CLK period).

.. list-table::
   :header-rows: 1

   * - Check
     - What it gave
   * - liberty, without the Verilog model
     - passed: 0 complaints from OpenSTA, Yosys read the files, 0 conditions differ, 0 pins disagree; note:
       "senses and missing arcs were not checked, since no state follows from the Liberty function: bonhold"
   * - liberty, with the Verilog model
     - failed: "bonhold/specify: 2 Verilog delays and limits do not come from Liberty: (CLK => READY) has no
       delay in Verilog, (PD => READY) has no delay in Verilog"
   * - logic, with the vectors
     - passed: "bonhold/ss_hot/verilog/READY: 38 steps agree", VOUT not compared (biased open), 386 s
   * - arcs, with the vectors
     - error: "ngspice had not finished after 30 minutes (patience = 3 triples every time-out)", on eight
       transients of up to 925 ns of the whole macro for READY's delay at 5, 27.5 and 50 fF and its clear;
       notes: "constraints were not simulated, which takes a Liberty function that is read here, and no
       vectors: bonhold" and "not simulated, since no allowed input sequence shows them: bonhold
       capacitance/D0" to D7

With the characterised libraries in the lib of ss_hot and ff_hot, and no Verilog model, the liberty check
passed all 12 of its items with the same note.

So the checks cannot judge this view. D reaches only VOUT, an analog output with no logic level, so no
Liberty function or Verilog output stores it, and signoff simulates constraints only from a Liberty function
that it reads and with no vectors. Without vectors its walk would have to keep PD low for fifteen rising CLK
edges to see READY at all. The setup and hold of D and the recovery of PD are therefore never simulated, and
READY's delay runs pass the 30-minute limit of one ngspice run. This stands in signoff/pending as a row whose
reason starts with 'tool:'. The stand-in is ``scripts/read_liberty.sh``: OpenSTA reads each library and the
script prints ``liberty_warnings = N``, the count of its warnings and errors, plus one for a file that it could
not read, and fails where OpenSTA or a file is missing. The figures themselves rest on the benches above.

Known limits
------------

The constraint tables are scalars, at the one slew of the benches' sources (0.2 ns edges through 100 ohm), and
READY's tables have two loads. All eight D bits switch together in the data bench, so a single bit that is
later than the others is not resolved, and D0 to D7 carry the same figures. The characterisation ran on the
extracted macro (section Netlist), whose wires are extracted as capacitance only. No mismatch sample was run.
Leakage, energy and the removal of PD are not in the view.
