# Planted layout faults stopped by their own build

In the clean-clone CI run of commit b65f4b3, signoff/ldo_ea.toml and signoff/ldo_divider.toml ended SIGNOFF FAIL on their faults item: "the fault's build failed, which is no catch". Every other item of both configurations passed, and signoff/ldo.toml was unchanged.

Cause: both faults were built with `make layout`. Since the layout target also writes the merged extraction of ldo_ea and the grounded extraction of ldo_divider for signoff/ldo.toml, it runs `signoff extract` on the patched cell, and that command runs LVS and stops on the very mismatch that the fault plants (the input pair's well on VIN, a tap taken from the wrong unit). The build stopped before signoff could judge the fault.

Fix: a `gds` target in the Makefile draws the leaves without extracting them, and both faults are built with `make netlists gds`. signoff's LVS item then catches each of them, as the configurations ask. The faults of ldo_pass and ldo_miller keep `make netlists layout`: their patches leave LVS matched, and ldo_pass's fault needs its merged extraction rebuilt.
