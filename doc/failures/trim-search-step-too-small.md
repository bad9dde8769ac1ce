# Trim search stopped between two codes

With every drawn leaf extracted, the trim testbench of sample 1 at slow, -40 C stopped on "Timestep too small" at the node vref 1.3 us after the search moved from code 24 to code 20, in all four of its supply and temperature settings. The whole-macro runs before had passed the same step.

Cause: the change from 24 to 20 turns TRIM3 off and TRIM2 on at once, and while both pin edges (1 kOhm and 100 pF) overlap, two levels of the switch tree pass between their settings, so FB is left to the pull-up of the amplifier's input for a moment. The transient finds no step through that instant. The settled reading at code 20 does not depend on the path.

Fix: when the transient stops on a step too small after the pins change, the testbench powers the macro up again with the new code already set and reads it from there, and says so in its log. Any other failure still stops the run.
