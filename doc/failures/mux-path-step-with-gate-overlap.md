# Multiplexer path testbench stopped once the gate overlap was kept

With `pre_layout=1` in the multiplexer's merged netlist, `signoff run signoff/ldo_trim_mux.toml` failed row mux_path: the transient of benches/mux_path.sp stopped on a time step too small at node vsense, about 3.3 us after the pins changed from code 31 to code 30, at slow in a first run and at tt and fast in a second. With `pre_layout=0` the same netlist ran at every corner.

The divider's floating resistor bodies are not the cause: with the divider's split netlist in place of Magic's, the tt run stopped at the same instant. Neither 100 pF on VSENSE (as VOUT carries) nor a looser reltol helped, nor did the default solver in place of KLU. The trapezoidal method ran at tt but stopped at fast.

Fix: the transient's largest step is held to 5 ns (`tran 20n 110u 0 5n uic`), which ran at all three corners: 1.822 kOhm at tt, 2.3262 kOhm at slow and 1.7862 kOhm at fast, against 2.3089 kOhm at slow with `pre_layout=0` (`signoff sim signoff/ldo_trim_mux.toml mux_path -j 3`).
