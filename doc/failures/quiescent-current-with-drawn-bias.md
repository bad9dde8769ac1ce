# Quiescent current over the limit with the bias drawn

The first CI run with the core extracted gave 120.55 uA of quiescent current at tt, against 117.3 uA on the schematic and the specification's 120 uA. The amplifier alone extracted changed nothing. With ldo_bias alone extracted the figure was 120.55 uA, and vbn sat 6.5 mV higher than on the schematic.

Cause: the first layout of ldo_bias drew each matched device as equal parallel units (MB0 as four units of 2.5/5 um, MB2 as six of 6.25/3 um), while the schematic has one finger each and the sinks and tail that they feed have fingers of 10 um and 25 um. LVS merges parallel devices, so it matched, but a 2.5 um NMOS finger needs more gate voltage than a 10 um one, and the sinks carried about 5% more current. The same ng values put into the schematic gave the same 120.55 uA.

Fix: ldo_bias is drawn with one finger per device, exactly as the schematic, so each diode keeps the finger width of the mirror it biases.
