# Test cases

Decks and data written for the tests of the measurement package. Every deck runs in plain ngspice 45 without the PDK.

| File | Written by |
|---|---|
| rc_ac.txt | `ngspice -b rc_lowpass.sp` |
| rc_dc.txt | `ngspice -b rc_lowpass.sp` |
| flat_core.spice | by hand, in the form of the core's extraction (continuation lines, one parasitic capacitor) |
| wiring.spice | by hand, in the form of the flat extraction of lna_top (capacitors in both node orders, a continuation line and scale suffixes) |

The tests run the other decks (divider.sp, nf_pad.sp, pad_raw.sp, sparam_pads.sp, tian_loop.sp) themselves, so their output is not kept here.
