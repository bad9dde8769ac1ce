# Phase margin below 45 degrees with a constant-current load

The loop testbench loads VOUT with a resistor of 1.2 V over the load current, and rows phase_margin and phase_margin_host pass with it. With a 10 mA current sink in place of the resistor (scratch runs of benches/loop.sp through `signoff sim`, every drawn leaf extracted, the hold on its schematic), the phase margin at -40 C is 41.85 degrees at slow and 37.9 degrees at ff, 3.6 V with wcs passives. At slow the measured unity-gain crossing moves to 20 MHz, with 4.8 dB of gain margin.

Cause: the two loads differ only by the resistor's conductance (8.3 mS at 10 mA), and the rows' margin depends on it. A user can load the rail either way, and the specification names only the load current.

Fix: none yet. The datasheet states that the rows hold with a resistive load and fail with a constant-current load at -40 C, and the item stands in signoff/pending.
