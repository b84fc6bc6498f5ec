Views of the macro
==================

Two of the integrator's views are built from the project's own sources: a behavioural SystemVerilog model,
which runs beside the transistors on two chain benches, and the LEF abstract, which is written from the GDS.

Behavioural model
-----------------

``model/bonhold.sv`` is module ``bonhold``, compiled with the sequencer that the macro carries::

    iverilog -g2012 rtl/seq.sv model/bonhold.sv your_bench.sv

It is behavioural, with no synthesis meaning, and uses only plain SystemVerilog that Icarus 13 reads.

.. list-table::
   :header-rows: 1

   * - Port
     - Kind in the model
     - Use
   * - D0 to D7, CLK, PD
     - logic input
     - code, clock, power-down
   * - VREFH, VREFL, VCM
     - real input, volts
     - the levels of VOUT
   * - IBIAS
     - real input, amperes
     - read by nothing
   * - READY
     - logic output
     - the output of rtl/seq.sv itself, forced low while PD is high
   * - VOUT
     - real output, volts
     - the held level, or NaN where it holds no code
   * - VDD, VSS
     - wire input
     - ignored; tie them to 1'b1 and 1'b0 or leave them open

D is taken at every CLK edge, rising and falling, as it stood just before the edge. The code may change 0 to
5 ns after an edge, and the model prints a warning for a change later than that (parameters ``D_WINDOW_NS`` and
``CHECK_D_TIMING``). VOUT steps to ``VREFL + code * (VREFH - VREFL) / 256`` at the same edge and holds it to the
next edge, one sample after the code arrived. The transistors reach that level within 12 ns. The sequencer's
UG, READY and CLAMP come from an instance of rtl/seq.sv, so the model counts exactly as the macro does.

.. list-table::
   :header-rows: 1

   * - State
     - VOUT
     - READY
   * - PD high (asynchronous)
     - VREFL
     - 0
   * - PD low, CLAMP high: the release has not passed the synchroniser's two rising edges yet
     - VREFL
     - 0
   * - UG high: unity gain while the sequencer counts 12 periods
     - VCM
     - 0
   * - the two holds between UG falling, on a rising edge, and READY rising one CLK period later
     - NaN (no code, see below)
     - 0
   * - every later hold
     - the code taken at that hold's edge
     - 1

The two holds before READY rises hold no code in the transistors. The unity-gain switch opens into INN as the
first of them starts to hold, and its charge shifts that held level by about -53 mV (-34 LSB) at tt in both
wakes of the wake bench. The second is right at tt but still 5.6 LSB low at ss_cold (the hold from 830.1 ns in
the wake bench). The model gives NaN for both, while READY is low. An unknown PD, sequencer state or D bit also
gives NaN. If PD is high from time 0, the model resets its sequencer then, as the transistors do.

The co-simulation
~~~~~~~~~~~~~~~~~

``scripts/cosim.py`` runs the model beside the transistors. The post scripts of chain_seq and wake
(``scripts/measure.py seq`` and ``wake``) call it after their own figures. It reads the bench's waveform
(chain.txt, to which both decks write D0 to D7, CLK, PD, UG, READY, VOUT, VREFH and VREFL). It then writes
``cosim_tb.sv`` into the run folder, with each logic input switching where it crossed half the supply (to
1 ps). It runs the model in Icarus and compares the model's trace, ``cosim_model.txt``, with the waveform:

- Held codes. A sample is compared where the model or the transistors hold a code for all of it (PD, CLAMP and UG
  low), from the record's second CLK edge on. The transistors' held level is VOUT's mean from 12 ns after the
  edge to the next edge, in LSB of the bench's own VREFH and VREFL. The transistors' levels are then fitted
  against the model's codes with one gain and one offset for each branch (the medians of the slopes between
  holds of a branch and of each branch's intercepts), because the offset and f20 rows judge those errors: the
  branches differ by up to 0.56 LSB at ff_hot in the wake bench. The fitted level is read as a code by the
  nearest LSB. A hold for which the model gives NaN while its READY is low is not compared and is counted as
  unclaimed. A NaN while READY is high is a disagreement.
- READY edges. Rising and falling edges are paired in order. A pair agrees when both edges fall between the same
  two CLK edges. An edge without a partner, and a different READY level at t = 0, also disagree.

The script prints ``cosim_codes``, ``cosim_unclaimed``, ``cosim_ready_edges``, ``cosim_offset_lsb`` (the mean of the
branches' offsets), ``cosim_branch_lsb``, ``cosim_gain`` and ``cosim_disagree``, the count of held codes and READY edges that differ. Each disagreement goes to the post
log. If Icarus fails to compile or run, if the waveform can't be read, or if nothing is compared, the post script
fails. A bench that starts in the run state, as chain_seq does through build/seq/seq_run.ic, starts the model
there too: the testbench forces the synchroniser, count, UG and READY to their run values at time 0 and then
releases them.

Run that checked it
~~~~~~~~~~~~~~~~~~~

The rows cosim_seq and cosim_wake of ``signoff run signoff/bonhold.toml`` in the .ci/run of commit f6715ca, on the
extracted macro:

.. list-table::
   :header-rows: 1

   * - Bench
     - Codes compared
     - Unclaimed
     - READY edges
     - Offset (LSB)
     - Branch B less A (LSB)
     - Gain
     - cosim_disagree
   * - chain_seq, tt
     - 34
     - 0
     - 0 (READY high throughout)
     - -0.008
     - -0.236
     - 0.99946
     - 0
   * - wake, tt
     - 8
     - 4
     - 3
     - 0.010
     - -0.239
     - 0.99949
     - 0
   * - wake, ss_cold
     - 8
     - 4
     - 3
     - -0.441
     - -0.188
     - 0.99942
     - 0
   * - wake, ss_hot
     - 8
     - 4
     - 3
     - 0.306
     - -0.203
     - 0.99915
     - 0
   * - wake, ff_hot
     - 8
     - 4
     - 3
     - 0.470
     - -0.281
     - 0.99927
     - 0

tests/test_cosim.py drives the model with synthetic waveforms whose sequencer counts as rtl/seq.sv does:

- a wake with an offset of 1.6 LSB and the first-hold shift, which agrees;
- a run-state start, which agrees;
- one hold one LSB high, which counts 1;
- READY rising one CLK edge late, which counts 1;
- a garbled chain.txt (tests/cases/cosim_garbled.txt), a missing D column, a run with nothing to compare, and a
  model that does not compile, each of which fails.

LEF abstract
------------

``scripts/write_lef.py GDS OUT.lef [--cell NAME] [--schematic SPICE]`` writes one MACRO from a drawn cell's GDS.
It runs in any Python with gdstk 1.0.2.

- ``CLASS BLOCK``, with ``SIZE`` the bounding box of all the cell's shapes on every layer, labels aside. The
  shapes keep the GDS's own coordinates, so ``ORIGIN`` is minus the box's lower-left corner. ``FOREIGN`` names
  the cell.
- One ``PIN`` for each label of the top cell on a metal layer (any datatype of a metal's layer number). Its shape
  is the metal under the label, on that label's layer: the merged drawing shapes of that layer that hold the
  label's point, less any metal resistor marker (datatype 29). Labels with the same text make one PIN with a shape
  each. With ``--schematic``, only the labels of the ``.subckt``'s ports become pins: an inner net's label, such as
  clkgen's CKN, stays under OBS, and a port with no label is an error. DIRECTION and USE come from a table:

  .. list-table::
     :header-rows: 1

     * - Pins
       - DIRECTION
       - USE
     * - VDD / VSS
       - INOUT
       - POWER / GROUND
     * - VREFH, VREFL, VCM, IBIAS
       - INPUT
       - ANALOG
     * - VOUT
       - OUTPUT
       - ANALOG
     * - CLK
       - INPUT
       - CLOCK
     * - D0 to D7, PD
       - INPUT
       - SIGNAL
     * - READY
       - OUTPUT
       - SIGNAL
     * - any other (a block's inner ports)
       - INOUT
       - SIGNAL

- ``OBS`` over all the rest of the metal on every metal layer, Metal1 to TopMetal2.
- Pin and obstruction shapes are written as ``RECT``: each merged polygon is cut into slabs between its
  vertices' heights, and the slabs' spans are joined upwards. A polygon with a slanted edge is written as one
  ``POLYGON``.

The metals' names and their order are those of the ROUTING layers in the kit's technology LEF
(libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef). Their GDS numbers come from the kit's layer map
(libs.tech/klayout/tech/sg13g2.map). If a label has no metal under it, or the cell has no label on metal, the
script fails.

Run that checked it
~~~~~~~~~~~~~~~~~~~

``make views`` writes the abstracts of the four drawn cells and of the macro with ``--schematic cells/CELL.spice``,
and signoff's lef check judges them in ``signoff run signoff/bonhold_core.toml``, whose ``[library]`` names
``lef = ["build/views/{cell}.lef"]``. In the .ci/run of commit f6715ca it passed 15 of 15 items.

The first drawing of the macro was judged the same way, with a scratch copy of the configuration, before
its lef key went in:

.. list-table::
   :header-rows: 1

   * - Cell
     - SIZE (um)
     - Pins
     - lef check
   * - ota
     - 243.21 by 60.83
     - 7
     - size, pins and cover pass
   * - sdh_network
     - 150.89 by 135.88
     - 20
     - size, pins and cover pass
   * - clkgen
     - 118.94 by 30.6
     - 17 (CKN under OBS)
     - size, pins and cover pass
   * - r2r_dac
     - 152.86 by 261.48
     - 14
     - size, pins and cover pass
   * - bonhold
     - 626 by 405.3
     - 18
     - size, pins and cover pass

All 15 items passed. Without ``--schematic``, clkgen's pins item fails on "PIN CKN is no port of the schematic".
OpenROAD reads the technology LEF and bonhold.lef and finds the macro at 626 by 405.3 um with 18 terminals.
Each LEF takes under a second to write. bonhold.lef holds about 15,600 rectangles, most of them Metal1 to Metal3
obstructions.

tests/test_lef.py writes a small GDS with VDD on two touching Metal2 rectangles, VOUT on Metal3, an unlabelled
L-shaped Metal2 wire, a Metal1 wire under VDD's label and a wider Activ box. It checks ORIGIN, SIZE, the PIN
rectangles with their DIRECTION and USE, and the OBS rectangles. It also checks that a GDS with no label fails,
that a label off metal fails, that ``--schematic`` picks the pins, that a ring with a hole is tiled exactly, and
that the metals are read from the kit.
