# Mirror headroom not measured once the operating point came from guesses

After benches/optran.inc began to reset the circuit (so that `alterparam` sets the guesses of benches/nodeset.inc to the run's temperature), every run of the mirrors testbench printed "no headroom" for all ten devices, and rows mirror_margin and mirror_margin_hot were not measured. The branch-current deck benches/iq_branches.sp gave the same current in both load windows, with a residue of 19 nA where it had been 0.3 nA.

Cause: both decks issued their `save` commands for device quantities (vdss, terminal currents) in the control block before including optran.inc, and ngspice's `reset` drops them. The transient then saved only node voltages, and the branch deck read its device currents from one point.

Fix: both decks issue their saves after the include, and optran.inc says so. The mirrors testbench then gave 1.99 to 6.93 mV at ss and 125 C over 8 samples (`signoff sim signoff/ldo.toml mirrors --corner slow --at temp=125 -j 3`), and the branch currents summed to the row's total within 0.44 nA at both loads (`make iq-branches`).
