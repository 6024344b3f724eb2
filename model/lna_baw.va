// Behavioural model of the BAW-loaded LNA from the port plane to the outputs, both sides alike
`include "constants.vams"
`include "disciplines.vams"

module lna_baw(in_p, in_n, out_p, out_n);
    inout in_p, in_n, out_p, out_n;
    electrical in_p, in_n, out_p, out_n;
    electrical noise_p, noise_n, c_p, c_n, x_p, x_n, t_p, t_n, m1, m2;

    branch (in_p, c_p) input_p;
    branch (in_n, c_n) input_n;
    branch (x_p) coil_p;
    branch (x_n) coil_n;
    branch (x_p, t_p) wire_p;
    branch (x_n, t_n) wire_n;
    branch (t_p, m1) motional_l;
    branch (m1, m2) motional_c;
    branch (m2, t_n) motional_r;

    // input network
    parameter real r_in = 50 from [0:inf);
    parameter real l_in = 8e-9 from [0:inf);
    parameter real c_in = 0.53e-12 from (0:inf);
    parameter real vn2 = 1.6e-18 from [0:inf);

    // transconductor
    parameter real gm = 12e-3;
    parameter real k3 = -10;

    // load node
    parameter real r_load = 500 from (0:inf);
    parameter real l_load = 20e-9 from (0:inf);
    parameter real c_load = 150e-15 from [0:inf);
    parameter real g_follower = 0.1e-3;
    parameter real c_follower = 30e-15 from [0:inf);
    parameter real c_bank = 600e-15 from [0:inf);
    parameter real c_pad = 100e-15 from [0:inf);

    // bond wires and resonator
    parameter real l_wire = 1e-9 from [0:inf);
    parameter real r_wire = 0.51 from [0:inf);
    parameter real c0 = 0.40e-12 from [0:inf);
    parameter real l1 = 239.8e-9 from (0:inf);
    parameter real c1 = 18.0e-15 from (0:inf);
    parameter real r1 = 3.65 from [0:inf);
    parameter real tc1 = 38e-6;
    parameter real tnom = 27;

    // follower
    parameter real a_f = 0.8;

    real vc_p, vc_n, l1_drifted;

    analog begin
        // input noise
        // A noise current into 1 ohm makes the noise voltage, which the series branch then
        // adds. With white_noise written straight into both series branches, one load node
        // lost its capacitance in AC (OpenVAF with ngspice 45, cubic transconductor).
        I(noise_p) <+ V(noise_p) + white_noise(vn2, "input_p");
        I(noise_n) <+ V(noise_n) + white_noise(vn2, "input_n");

        // input network
        V(input_p) <+ r_in * I(input_p) + l_in * ddt(I(input_p)) + V(noise_p);
        V(input_n) <+ r_in * I(input_n) + l_in * ddt(I(input_n)) + V(noise_n);
        I(c_p) <+ c_in * ddt(V(c_p));
        I(c_n) <+ c_in * ddt(V(c_n));

        // transconductor
        vc_p = V(c_p);
        vc_n = V(c_n);
        I(x_p) <+ gm * (vc_p + k3 * vc_p * vc_p * vc_p);
        I(x_n) <+ gm * (vc_n + k3 * vc_n * vc_n * vc_n);

        // load node
        I(x_p) <+ V(x_p) / r_load + c_load * ddt(V(x_p));
        I(x_n) <+ V(x_n) / r_load + c_load * ddt(V(x_n));
        V(coil_p) <+ l_load * ddt(I(coil_p));
        V(coil_n) <+ l_load * ddt(I(coil_n));

        // bank and follower input
        I(x_p) <+ c_bank * ddt(V(x_p));
        I(x_n) <+ c_bank * ddt(V(x_n));
        I(x_p) <+ g_follower * V(x_p) + c_follower * ddt(V(x_p));
        I(x_n) <+ g_follower * V(x_n) + c_follower * ddt(V(x_n));

        // pads
        I(x_p) <+ c_pad * ddt(V(x_p));
        I(x_n) <+ c_pad * ddt(V(x_n));

        // bond wires
        V(wire_p) <+ r_wire * I(wire_p) + l_wire * ddt(I(wire_p));
        V(wire_n) <+ r_wire * I(wire_n) + l_wire * ddt(I(wire_n));

        // resonator, Butterworth-Van Dyke
        l1_drifted = l1 * (1 + tc1 * ($temperature - (tnom + `P_CELSIUS0)));
        I(t_p, t_n) <+ c0 * ddt(V(t_p, t_n));
        V(motional_l) <+ l1_drifted * ddt(I(motional_l));
        I(motional_c) <+ c1 * ddt(V(motional_c));
        V(motional_r) <+ r1 * I(motional_r);

        // follower
        V(out_p) <+ a_f * V(x_p);
        V(out_n) <+ a_f * V(x_n);
    end
endmodule
