# sdh_network design failures

## Transmission gates on the ladder plate

The first cut used plain transmission gates for the sample and hold switches, an NMOS of L = 0.35 um (the kit's threshold is lower there than at minimum length) beside a minimum-length PMOS of 1.5 times its width. Holding the hold loop under 500 ohm at ss_cold needed an NMOS of 48 um and a PMOS of 72 um, because both devices are nearly off between 0.55 and 0.65 V at 1.08 V and -20 C. The on-channel capacitance of such a gate (about 0.4 pF) loads the 3 kOhm ladder in sampling and VOUT in hold, and the sampling time constant came out at 3.0 ns at ss_cold (an AC version of sdh_static, schematic). All four ladder-plate switches were therefore replaced by bootstrapped NMOS switches (sdh_network_samp and sdh_network_hold), which give about 1.8 kOhm um over the whole range at ss_cold instead of about 14 kOhm um for the gate. The cell ports did not change.

## Bootstrapped switches have no DC on-state

The boosted gate is held only by the charge on XCB. In a DC operating point with ON high, G settles near VDD - |Vtp| and the switch is nearly off. sdh_static therefore ramps the levels slowly in a transient instead of using a DC sweep, and every bench that needs a switch closed must reach that state in a transient.

## Bottom plate lagging the input

With a 2 um XMB the bottom of XCB reached the plate voltage late, so the hold switch reached 0.6 V of overdrive about 0.15 ns later at ss_hot, and clkgen_timing (schematic) showed edge_to_hold_ns above 1.7 ns. XMB was raised to 4 um. The larger G node lowered the boost a little, and the ss_cold hold loop rose from 384 to 427 ohm (sdh_static, schematic), still within 500 ohm.

## Hold switches back to transmission gates

The loop bench measures the hold margin around a DC operating point, where a bootstrapped hold switch is nearly off. XHA and XHB were therefore replaced by plain transmission gates (XHAN with XHAP, XHBN with XHBP), and sdh_network_hold was removed. The sampling switches stay bootstrapped. A sweep of resistance against capacitance over the kit's lengths gave the least capacitance with an NMOS of L = 0.35 um beside a PMOS of L = 0.15 um.

The first gate of this kind had an NMOS of 32 um in 4 um fingers and a PMOS of 66 um, and the hold loop came out at 572 ohm at ss_cold (sdh_static, schematic). Narrow NMOS fingers have a markedly higher threshold in this kit, about 1.6 times the resistance per um of a 10 um finger at 0.6 V and ss_cold. The NMOS now has three 10 um fingers. PMOS fingers wider than 10 um behave far worse in the models, so the PMOS has seven fingers of 10 um. With 30 um and 70 um the hold loop is 492 ohm at ss_cold, 351 ohm at ss_hot, 226 ohm at tt and 168 ohm at ff_hot (sdh_static, schematic).

A closed gate with an open one in the other branch puts about 0.26 to 0.35 pF on VOUT over 0.4 to 0.8 V, against about 25 fF for the two bootstrapped switches (an AC analysis of the gate devices alone, schematic). A wider XMIA would let the gate shrink, but by a hand estimate from the device sweeps it adds about as much capacitance on INN as it takes off VOUT, and the lower feedback factor cancels the gain. XMIA stays at 40 um.

The open gate of the sampling branch adds about 80 fF to the plate, and the sampling time constant rose from 1.89 to 2.05 ns at ss_cold and 2.04 ns at ss_hot (sdh_static, schematic), above the 2 ns limit. This is still open. By the device sweeps, neither a 56 um XMIA with a smaller gate nor another finger layout wins back more than about 30 ps.
