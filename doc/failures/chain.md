# Chain failures

## Offset from the amplifier-plate switches

The first whole-chain run (chain_seq at tt, schematic, bootstrapped hold switches) held every code 13 mV high, the same in both branches, while the OTA alone had 0.4 mV of input offset (ota_gain). The error was charge from the switches on the amplifier plate: the VCM switch releases channel charge onto XA when it opens, and the INN switch draws channel charge from XA when it closes. With unequal devices (VCM switch 32u, INN switch 40u) the two did not cancel. With plain hold gates the midscale bench gave +3.8 mV at 32u and -3.7 mV at 40u, so XMEA and XMEB were set to 36u, which gives 0.01 mV (midscale at tt, schematic). The copy of the VCM switch gate in the ladder's code delay was resized with it.

## Held level depends on the previous code

With plain hold gates, chain_seq at tt (schematic) holds rising steps 3 to 5.6 mV high and falling steps 0.2 to 2 mV high, while the bootstrapped hold switches had given a flat 13 mV on every code. Saved inner nodes show why: the large hold gate of the ending branch (70u PMOS, 30u NMOS) opens at the same time as the VCM switch of the ending sample, and its channel charge kicks VOUT, INN, the ladder plate and VLAD by 20 to 90 mV while the amplifier plate is being isolated. The plate then leaves the sample slightly off VCM, by an amount that depends on the levels before and after the edge. The function rows are met (5.6 mV at tt, 8.2 mV at ff_hot), so this cut keeps the gates. The fix is to open the VCM switch before the other switches of the ending phase move, or to return to bootstrapped hold switches once the loop bench can measure them.
