* Pass device and output capacitor from the kit's devices, and the Miller network
* The devices have the sizes of ldo_pass and ldo_cout, so that a testbench of a
* drawn cell loads the amplifier with its real next stage while only drawn cells
* are cells of that testbench. Nodes vin, vg, vout and fb.
XMpass vout vg vin vin sg13_hv_pmos w=1200u l=0.5u ng=120 m=1
XCout1 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout2 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout3 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout4 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout5 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout6 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout7 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout8 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout9 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout10 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout11 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout12 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout13 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout14 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout15 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1
XCout16 vout 0 cap_cmim w=64.5e-6 l=64.5e-6 m=1

* Miller network and feed-forward capacitor, from the ldo_miller cell
Xmiller vg vout 0 vout fb ldo_miller
