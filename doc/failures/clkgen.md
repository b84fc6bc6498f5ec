# clkgen design failures

## Long-channel delay chain

The first gap chain used three inverters of L = 1 um. Each one loaded the next with a large gate, and the gap came out at 1.5 ns at ff_hot, with the hold switch closing 3.5 ns after the CLK edge at ss_hot. The chain now has four inverters of L = 0.28 um, and clkgen_timing gives a gap of 0.31 ns at ff_hot and 0.56 ns at ss_hot (schematic).

## Hold drive waiting on the lead chain

The hold drives were first taken from the late tap of the phase chain, the same tap that opens the sample switch after the early drive. That put the four lead stages into the path twice, once on the ending phase and once on the new one. The hold drives (XHAB, XHBB) and the closing edge of the sample drives (XSA, XSB) now start from the early tap, and only the opening of SA and SB waits for the lead chain.

## Bootstrap on before its pull-down released

With HB driven one stage ahead of HBB, the bootstrap started to charge G while XMD2 in sdh_network_hold still held G low through the HBB input. The switch reached its on threshold about 0.25 ns after HB at ss_hot (clkgen_timing, schematic). HB is now the inverse of HBB (likewise HA and HAB), so the pull-down lets go first.

## Operating point at ss_cold

The combined clkgen and sdh_network deck did not find an operating point at ss_cold ("timestep too small" in the transient operating point, with NaN on every node). clkgen_timing therefore starts with uic and holds PD high for the first 3 ns, which settles every node from a known state. Any other deck that holds both cells may need the same start.

## Hold drivers for transmission gates

With plain transmission gates in the hold loop, HAB and HBB drive the INN switch and the hold gate PMOS, about 0.3 pF, and HA and HB drive a 30 um NMOS of L = 0.35 um. XHAB and XHBB grew to 14 um and 10 um, and XHA and XHB to 4 um and 8 um. clkgen_timing now takes a hold as closed when its PMOS gate has fallen to 0.3 V and its NMOS gate has reached half the supply. It gives a gap of 0.31 ns at ff_hot and an edge to hold of 1.51 ns at ss_hot and 1.46 ns at ss_cold (schematic). The early path kept its gates and sizes.
