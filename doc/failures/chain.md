# Chain failures

## Offset from the amplifier-plate switches

The first whole-chain run (chain_seq at tt, schematic, bootstrapped hold switches) held every code 13 mV high, the same in both branches, while the OTA alone had 0.4 mV of input offset (ota_gain). The error was charge from the switches on the amplifier plate: the VCM switch releases channel charge onto XA when it opens, and the INN switch draws channel charge from XA when it closes. With unequal devices (VCM switch 32u, INN switch 40u) the two did not cancel. With plain hold gates the midscale bench gave +3.8 mV at 32u and -3.7 mV at 40u, so XMEA and XMEB were set to 36u, which gives 0.01 mV (midscale at tt, schematic). The copy of the VCM switch gate in the ladder's code delay was resized with it.
