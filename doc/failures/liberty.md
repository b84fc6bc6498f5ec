# Liberty view failures

## One parameter for each trial made a run folder name too long

The first data bench gave each of its 24 trials its own offset parameter, passed with `--at`. signoff sim names a run's folder after its corner and every parameter with its value, and that name passed the 255 characters that the file system allows, so the run stopped before ngspice started (`OSError: [Errno 36] File name too long` from `signoff sim benches/views.toml liberty_data --corner ss_hot --samples 0 --out build/liberty/data_ss_hot_r1`). Every search now takes two parameters, its first offset and its step (`srfa` and `srfd` for setup against the rising edge with D falling), and the trials of a search lie on that grid, which the bounded search produces anyway.

## The netlist changed under the characterisation

The first `scripts/characterise.py run` started when cells/bonhold.spice had just lost its estimated wires, because the macro had been drawn, while benches/views.toml still listed the four blocks alone. Its runs (three liberty_cap runs and both liberty_pd rounds at ss_cold and ff_hot) therefore simulated the extracted blocks with no wire between them at all, which is neither the netlist of the estimates nor that of the macro. They were discarded, and benches/views.toml was given the macro's [[cell]] block. Those runs still show the size of the figures: READY 0.419 ns after CLK at ff_hot and 0.914 ns at ss_cold with 5 fF, PD counted when released 0.15 ns before the CLK edge and missed at 0 ns at both corners, and 18 to 30 fF on the D pins at ff_hot.

The macro was then extracted again twice while the second characterisation ran, and the sequencer's netlist rebuilt once. signoff then refused the runs that started after the rebuild (`build/liberty/netlist/bonhold.spice is not an extraction of this cell: xseq/xFILLER_0_0/XN0 is sg13_lv_nmos W=26.04 L=1 in the schematic and W=25.2 L=1 in the layout`), since the first copy of the extraction no longer matched the sequencer's new netlist. The characterisation now copies the extraction and the sequencer's netlist together at its start and points benches/views.toml's `macro` and `seq` at the copies with `-D`, and a run in build/liberty is reused only when the configuration, the deck, its pattern and a digest of every netlist that it reads are the same. All runs were made again on one pair of copies.

## A rounded grid stopped a search

The third round at ss_hot stopped with `the offsets of hff are not evenly spaced: [-1.1219, -1.0938, -1.0656]`: the grid was rounded to 0.1 ps before its first offset and step were taken, and the check of even spacing allowed only 1 fs. It now allows 1 ps, and the offsets of every trial are recomputed from the first offset and the step that the deck receives.

## signoff's checks of kind models on an analog macro

A scratch configuration of kind models under build/liberty/judge, with the Liberty of this view in its corner's lib and bonhold's extracted netlist, was run with `signoff run ... --only liberty` and `--only logic`. The messages are in doc/liberty.rst, section Judging, and the reasons they cannot judge the view are given there. OpenSTA reading each library stands in.
