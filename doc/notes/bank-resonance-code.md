# Bank: resonance sat at code 34 instead of 25

With the fixed MIM of the first cut (91 fF differential) the storage current at -15 dBm peaked near code 34 at
nominal inductance, nine codes above the planned 25.

Cause: the rectifier's input capacitance at -15 dBm came out at 45 fF, not the 150 fF of the budget, because its
coupling capacitors are large against its device capacitance and five stages share one swing.

Fix: the fixed MIM is now 7.95 um square (about 130 fF differential), which puts resonance at code 24.7, +8% inductance
at 16.9 and -8% at 33.9 (tuning_range bench at tt, schematic).
