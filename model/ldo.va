// LieTrimLdo small-signal loop

`include "disciplines.vams"

module ldo(VIN, GND, VOUT, VREF);
    inout VIN, GND, VOUT, VREF;
    electrical VIN, GND, VOUT, VREF;
    electrical VG, VZ, FB, RAIL;

    // error amplifier
    parameter real gm_ea = 200e-6 from (0:inf);
    parameter real r_ea = 10e6 from (0:inf);
    parameter real a_vin = 1.0;
    parameter real c_ea = 0.5e-12 from [0:inf);
    parameter real c_ea_vin = 0.1e-12 from [0:inf);

    // Miller network
    parameter real cc = 9e-12 from (0:inf);
    parameter real rz = 8e3 from [0:inf);

    // pass device about its operating point
    parameter real id0 = 10e-3;
    parameter real vsg0 = 1.5;
    parameter real vsd0 = 2.1;
    parameter real gm_pass = 0.1 from [0:inf);
    parameter real gds_pass = 1e-3 from [0:inf);
    parameter real c_gs = 2e-12 from [0:inf);
    parameter real c_gd = 0.5e-12 from [0:inf);
    parameter real c_db = 0.5e-12 from [0:inf);

    // divider and multiplexer, output capacitor
    parameter real beta = 0.5 from (0:1];
    parameter real r_div = 30e3 from (0:inf);
    parameter real r_fb = 10e3 from (0:inf);
    parameter real c_fb = 0.1e-12 from [0:inf);
    parameter real c_fb_vin = 0.1e-12 from [0:inf);
    parameter real c_ff = 1e-12 from [0:inf);
    parameter real tau_rail = 1e-6 from [0:inf);
    parameter real g_fb_vin = 0.0;
    parameter real vin0 = 3.3;
    parameter real c_out = 100e-12 from [0:inf);

    analog begin
        // amplifier: gm_ea into R_ea, whose far end follows VIN through the PMOS load
        I(VG, GND) <+ -gm_ea * V(FB, VREF);
        I(VG, GND) <+ (V(VG, GND) - a_vin * V(VIN, GND)) / r_ea;
        I(VG, GND) <+ c_ea * ddt(V(VG, GND));
        I(VG, VIN) <+ c_ea_vin * ddt(V(VG, VIN));

        // Miller capacitor and its series resistor
        I(VG, VZ) <+ cc * ddt(V(VG, VZ));
        I(VZ, VOUT) <+ V(VZ, VOUT) / rz;

        // pass device, with its source and body on VIN
        I(VIN, VOUT) <+ id0 + gm_pass * (V(VIN, VG) - vsg0) + gds_pass * (V(VIN, VOUT) - vsd0);
        I(VG, VIN) <+ c_gs * ddt(V(VG, VIN));
        I(VG, VOUT) <+ c_gd * ddt(V(VG, VOUT));
        I(VOUT, VIN) <+ c_db * ddt(V(VOUT, VIN));

        // divider seen from FB through the multiplexer, whose gates follow
        // VIN through its rail, and whose path resistance carries the
        // amplifier's input current
        I(FB, GND) <+ (V(FB, GND) - beta * V(VOUT, GND)) / r_fb;
        I(FB, GND) <+ c_fb * ddt(V(FB, GND));
        // The rail is a 1 Ohm branch with tau_rail farads, so it follows VIN
        // with one pole and the coupling capacitance cannot load it.
        I(RAIL, GND) <+ V(RAIL, VIN) + tau_rail * ddt(V(RAIL, GND));
        I(FB, RAIL) <+ c_fb_vin * ddt(V(FB, RAIL));
        I(FB, GND) <+ -g_fb_vin * (V(VIN, GND) - vin0);

        // feed-forward capacitor from the top of the divider
        I(FB, VOUT) <+ c_ff * ddt(V(FB, VOUT));

        // divider load and output capacitor
        I(VOUT, GND) <+ V(VOUT, GND) / r_div;
        I(VOUT, GND) <+ c_out * ddt(V(VOUT, GND));
    end
endmodule
