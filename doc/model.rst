Model of the chain
==================

The model in ``model/`` predicts the held output of every sample from the ladder's DC levels and the charge equation of the buffer's summing node. Its parameters come from three block runs that the ``model`` and ``ramp16`` benches make at the same corner and mismatch sample, through signoff's header and netlist. In the sign-off, ota, sdh_network and clkgen come from their extracted layouts with Magic's fingers merged, and the ladder deck takes r2r_dac's legs and resistors from the schematic (below). Nothing is fitted to the chain's output.

Equations
---------

All levels are relative to VCM. Branch b holds in sample n the level x[n-1] that it sampled in sample n-1, while the other branch samples x[n].

Ladder
  x[c] is the ladder's DC level of code c, taken from a 256-code sweep of r2r_dac's legs and resistors (``model/ladder.sp``). It carries the resistor and switch mismatch of every leg, the state-dependent on-resistance of the leg switches, and the resistance of the reference routes. The leg weights alone (x[0] plus the sum of the single-bit steps) miss the sweep by up to 0.14 LSB at tt, so the model takes the sweep.

Summing node
  In the hold, the amplifier plate X of branch b and INN form one node S. X was left at VCM when its VCM switch opened at the end of sampling, and INN kept its charge from the end of the other branch's hold. With v- the levels of the nets at those instants and v+ their levels at the end of the hold,

  .. math::

     \sum_n C(S,n)\,(i - v_n^+) - \sum_n C(X,n)\,(0 - v_n^-) - \sum_n C(\mathrm{INN},n)\,(i_\mathrm{prev} - v_n^-) = q_b(x[n-1])

  where i = -e(y) is INN's level at output y, e(y) the OTA's static input error, and q_b the charge that branch b's switches leave on S. The nets that move are the branch's ladder plate (x then y), VOUT (y_prev then y), VLAD and the other ladder plate (x then x[n], y_prev then x[n]) and the other amplifier plate (i_prev then VCM). Every other net holds the same level at both instants. With only the flip-around capacitor C and the parasitic capacitances of INN (Cp1) and X (Cp3), this is equation (1) of Rijns and Wallinga, "Stray-Insensitive Sample-Delay-Hold Buffers for High-Frequency Switched-Capacitor Filters", section III:

  .. math::

     y\,(C + (C + C_{p1} + C_{p3})/A) = C\,x + C_{p1}\,y_\mathrm{prev}/A + V_{os}\,(C + C_{p3}) - q

  ``tests/test_model.py`` checks the general form against this one.

Hold response
  Each held value is held for 1/fs: sinc(f/fs) in magnitude and -pi f/fs in phase, on top of the one-sample delay of the buffer (-2 pi f/fs).

Noise
  ngspice has no periodic noise analysis and its devices are silent in transient, so the noise is an estimate: the kT/C of the branch capacitor, and the OTA's input-referred density from ``.noise`` through A/(1 + beta A) of the hold loop, integrated from 1 kHz to 10 GHz.

Block runs
----------

.. list-table::
   :header-rows: 1

   * - Deck
     - Block
     - Gives
   * - ``model/ladder.sp``
     - r2r_dac_ladder, the legs and resistors of r2r_dac
     - the level of each of the 256 codes at DC, with the reference routes and again with both routes shorted. The switch inputs S0 to S7 are driven from the rails through 100 ohm (S is low for a set code bit), so no gate chain flips between DC points
   * - ``model/ota.sp``
     - ota, loaded by 0.5 pF and Cy
     - e(y) from a 250-point open-loop sweep across 0.38 to 0.82 V at the output (bracketed first by a 1 mV and a 40 uV sweep), the open-loop gain from INN and the input-referred noise at 0.6 V
   * - ``model/buffer.sp``
     - ota, clkgen and sdh_network, joined as in the top cell
     - one 205 ns transient, with the sampled level stepping 0.6, 0.4, 0.8 V through the ladder's output resistance; q_b at each level from the charge equation of the holds of slots 2 to 7, a parabola through the three
   * - the netlist
     - sdh_network, ota, the top cell's wires
     - the capacitances between X, L of both branches, INN, VOUT and VLAD, and from each to all other nets. The MOSFETs' junction and overlap capacitances are left out: on these nets they join only supplies and gate lines, and enter through the 1/A terms alone

The ladder deck takes the subcircuits r2r_dac_leg and r2r_dac_ladder from the schematic cells/r2r_dac.spice and not from signoff's netlist, because the netlist of a drawn r2r_dac is one flat extraction without them. Extraction is capacitance only and the DC levels do not depend on capacitance, so the schematic legs serve the model after r2r_dac is drawn, and a fault planted in the legs or resistors of cells/r2r_dac.spice reaches the model either way.

The references reach the ladder through the bench's 2 ohm sources and the resistance of the VREFH and VREFL routes in series. Each route is r2r_dac's TopMetal2 comb, from its back to the farthest landing (layout/r2r_dac.py, build/layout/r2r_dac_routes.txt), in series with the macro's TopMetal2 strip from the comb's back to the pin on the north edge. The macro's layout script adds the two from the drawn squares and writes the sums to build/layout/bonhold_routes.txt, in exactly two lines:

.. code-block:: text

   vrefh_route_ohm = 0.2
   vrefl_route_ohm = 0.2

The model bench fails when the file is missing or holds anything else. It prints the ladder's INL with the routes (ladder_inl_lsb) and with both routes shorted (ladder_inl_no_routes_lsb), from the same mismatch sample, so that each run shows what the routes cost. The leg gates draw no current at DC, so the drivers' on-resistance sets nothing, and 100 ohm stands for it as for every bench's pins.

The OTA comes first in ``model/ota.sp`` and ``model/buffer.sp``, so both runs draw the same mismatch for it. The model prints how far the two agree (ota_match_uv): the OTA's static error at each held level against INN's level in the transient. It was 7 to 32 uV in the runs below, against an offset sigma of 1.85 mV, so both runs hold the same device.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Run
   * - model.inl_lsb, no mismatch (the row inl_nominal)
     - 0.200
     - 0.161
     - 0.114
     - 0.138
     - ``signoff sim signoff/bonhold.toml model --corner CORNER --samples 0`` on commit 0a69550, ota and sdh_network extracted, 0.2 ohm on each reference route
   * - model.ladder_inl_lsb (the ladder alone, with the routes)
     - 0.191
     - 0.162
     - 0.117
     - 0.134
     - same runs
   * - model.ladder_inl_no_routes_lsb (the ladder alone, routes shorted)
     - 0.185
     - 0.157
     - 0.108
     - 0.128
     - same runs
   * - model.offset_mv at code 128
     - -0.90
     - -1.65
     - -0.37
     - -0.31
     - same runs
   * - model.noise_uv (estimate)
     - 304
     - 259
     - 322
     - 371
     - same runs

The 0.2 ohm on each route adds 0.005 to 0.009 LSB to the ladder's INL at these corners.

With 20 mismatch samples at every corner (the row inl), the sign-off run of .ci/run on a clean clone of commit 1176582, without the routes, gave 0.09 to 0.35 LSB, worst at tt sample 6; the datasheet plots it against code.

Agreement with the transistors (ramp16)
---------------------------------------

ramp16 runs the whole chain (ota and sdh_network extracted) on the codes 0, 17, ... 255 and the model on the same codes with the parameters of its own block runs. In the sign-off run of .ci/run on a clean clone of commit 1176582 (``signoff run signoff/bonhold.toml``), the worst difference of the held levels is 0.137 mV (agree_mv), at code 255 in branch B, and the mean -0.03 mV, the model above the chain; every other code agrees within 0.05 mV. On the layout before the spine of sdh_network was redrawn, ``signoff sim signoff/bonhold.toml ramp16 --corner tt --samples 0`` gave 0.115 mV. With the ladder deck on r2r_dac_ladder and 0.2 ohm on each reference route in the model's ladder (the chain's schematic r2r_dac has none), the same command on commit 431c62d gave 0.129 mV, mean -0.034 mV. In the sign-off run of .ci/run on a clean clone of commit 67eebbb, with the four analog cells extracted in the chain, 0.0641 and 0.0679 ohm on the reference routes of the model's ladder and the same drawn routes in the chain's r2r_dac, it is 0.114 mV, mean -0.065 mV. Once the macro is drawn, ramp16's chain is the macro's extraction (the wires between the blocks and the routed sequencer included) and the model reads the buffer's capacitances from the same extraction, with 0.205 and 0.209 ohm on the reference routes of both. In the .ci/run of commit f6715ca the worst difference is 0.765 mV and the mean 0.467 mV, the chain above the model, against the limit of 0.8 mV. The model's buffer deck still runs the blocks from their own extractions, without the macro's wiring between clkgen and sdh_network; whether that wiring accounts for the difference was not checked.

A first cut took the charges from the holds of slots 1 to 6. The first hold follows a sample taken before the bootstrap capacitors were charged, so the charge it gave branch A at 0.6 V was wrong, and branch A missed the chain by up to 0.49 mV in mid-range. Taking the charges from slots 2 to 7 mended it.

Memory and the 20 MHz component
-------------------------------

The model explains the previous-code memory that chain_step measures (R12). Leaving each coupling out in turn gives its share (figures of ramp16 at tt, model on the codes of chain_step):

.. list-table::
   :header-rows: 1

   * - Left out
     - Capacitance, first drawn spine
     - model_memory_lsb
     - Capacitance, redrawn spine
     - model_memory_lsb
   * - nothing (transistors: chain_step at tt)
     -
     - 0.451 (0.40)
     -
     - 0.143 (0.119)
   * - INN to VOUT
     - 0.29 fF
     - 0.271
     - 0.075 fF
     - 0.095
   * - amplifier plate to the other branch's ladder plate (XA-LB, XB-LA)
     - 0.10 and 0.17 fF
     - 0.245
     - 0.021 and 0.030 fF
     - 0.113
   * - amplifier plates to VOUT
     - 0.06 fF each
     - 0.416
     - 0.06 fF each
     - 0.107
   * - INN to the ladder plates and VLAD
     -
     - 0.451
     -
     - 0.143
   * - amplifier plates to VLAD
     - 0.01 fF
     - 0.451
     - 0.01 fF
     - 0.143

The first column pair is ``signoff sim signoff/bonhold.toml ramp16 --corner tt --samples 0`` on the first drawn spine, the second the sign-off run above. The model's account led to the redrawn spine: it named INN to VOUT and the plate couplings as the cause, and cutting them took the transistors' memory from 0.40 to 0.12 LSB at tt and from 0.50 to 0.17 LSB at ff_hot (doc/failures/layout.md). In the run of commit 67eebbb, with r2r_dac and clkgen drawn as well, the model gives 0.143 LSB and chain_step 0.120 LSB at tt, and leaving INN to VOUT out gives 0.095 LSB, the figures of the second column pair.

What is left with both main couplings out comes from the OTA's finite gain (Cp1 y_prev/A) and the level dependence of the charges.

The 20 MHz component at a constant code is 2 |yA - yB| / pi, from the branches' charges and capacitor mismatch. With mismatch at tt the model gives 0.03 to 0.87 mV over its 20 samples (the figure f20_mv of ``signoff sim signoff/bonhold.toml model --corner tt``, on the first drawn spine), against 0.03 to 1.17 mV over the 30 samples of midscale in the sign-off run above. The two spreads cover the same range. In the run of commit 67eebbb the model gives 0.02 to 2.34 mV over its 20 samples (rms 1.15 mV) and midscale 0.02 to 2.19 mV over its 30 (rms 1.09 mV); both spreads grew together. The draws fall on other devices once r2r_dac and clkgen are extracted; which devices carry the larger spread was not isolated. The sample numbers of the two benches do not name the same draw, because the draws follow the order of the devices in each deck, so the model can't be compared sample by sample.

Left out
--------

- The settling of the sampling phase and of the hold: the ladder settles to within e^-10 in the sampling phase, and the hold loop is settled by 12 ns at every corner (settle).
- The edge glitches within a sample (glitch): the model gives the held level only.
- The dependence of the charges on anything but the sampled level, such as the size of the step or the level the other branch samples, beyond what the three levels of the transient show.
