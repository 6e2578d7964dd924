// Behavioural model of the LNA, its parameters fitted by benches/model.py at each corner.
`include "constants.vams"
`include "disciplines.vams"

module lna(rfin, rfout, atp);
    inout rfin, rfout, atp;
    electrical rfin, rfout, atp;
    electrical lg_end, gate, gate_int, control, src, ls_end, mid, drain, ld_end, envelope;
    electrical current_lg, current_ls, current_ld;

    // RF PIN AND LUMPED INDUCTORS
    parameter real c_pin = 100e-15 from [0:inf);     // pad, ESD pair and wire at rfin
    parameter real l_g = 2.39e-9 from (0:inf);
    parameter real r_lg = 1.0 from (0:inf);          // Q loss and wire
    parameter real c_gate_wire = 0 from [0:inf);
    parameter real l_s = 0.27e-9 from (0:inf);
    parameter real r_ls = 0.1 from (0:inf);
    parameter real c_src_wire = 0 from [0:inf);
    parameter real l_d = 2.72e-9 from (0:inf);
    parameter real r_ld = 1.0 from (0:inf);
    parameter real c_drain_wire = 0 from [0:inf);
    parameter real c_rfout_wire = 0 from [0:inf);

    // CORE, FITTED TO THE BLOCK'S ADMITTANCE
    parameter real c_gg = 40e-15 from [0:inf);       // gate plate and bus to ground
    parameter real g_gg = 20e-6 from [0:inf);        // R2 into the bias
    parameter real r_gate = 8 from (0:inf);          // card, fingers and drawn wiring
    parameter real c_gs = 160e-15 from [0:inf);
    parameter real c_gd = 55e-15 from [0:inf);       // M1 gate to the cascode node
    parameter real g_m = 35e-3 from [0:inf);
    parameter real tau = 1.5e-12 from [0:inf);       // channel lag of M1
    parameter real g_ds1 = 10e-3 from [0:inf);
    parameter real c_mid = 290e-15 from [0:inf);
    parameter real g_ds2 = 1.6e-3 from [0:inf);
    parameter real c_d = 85e-15 from [0:inf);
    parameter real c_s = 75e-15 from [0:inf);
    parameter real c_sd = 5e-15 from [0:inf);
    parameter real g_rev = 0;                        // drain back into the gate, through the cascode
    parameter real c_rev = 0;                        // and the core's wiring
    parameter real c_out = 131e-15 from [0:inf);
    parameter real c_o = 8e-15 from [0:inf);         // Cout's plate at rfout

    // COMPRESSION AND NOISE
    parameter real g_3 = 0;                          // third-order term of M1, A/V^3
    parameter real i_max = 4.4e-3 from (0:inf);      // M1's bias current, where its swing saturates
    parameter real s_id = 1e-23 from [0:inf);        // channel noise of the core, A^2/Hz

    // TEST PATH
    (*type="instance"*) parameter integer test = 0 from [0:1];
    parameter real c_tap_receive = 0 from [0:inf);   // buffer input with the path powered down
    parameter real g_tap_receive = 0;
    parameter real c_tap_test = 0 from [0:inf);
    parameter real g_tap_test = 0;
    parameter real v_rest = 0.25;                    // the replica's level
    parameter real v_offset = 0;                     // pad against the rest level, no tone
    parameter real k_det = 5 from [0:inf);           // pad rise per square volt of rfout amplitude
    parameter real a_sat = 1 from (0:inf);           // rfout amplitude where the rise halves from square law
    parameter real tau_det = 5e-9 from (0:inf);
    parameter real r_pad = 1e3 from (0:inf);         // detector output and T-switch
    parameter real g_pad_off = 1e-12 from (0:inf);

    real v_gs, i_m1, rise;

    analog begin
        // INPUT MATCH
        // Each inductor's current is the voltage of a node of its own (1 A/V). Written as a branch
        // with V <+ L ddt(I), Ls made ngspice take steps of 20 fs in a two-tone transient.
        I(rfin) <+ c_pin*ddt(V(rfin));
        I(rfin, lg_end) <+ V(current_lg);
        I(current_lg) <+ l_g*ddt(V(current_lg)) - V(rfin, lg_end);
        I(lg_end, gate) <+ V(lg_end, gate)/r_lg + white_noise(4*`P_K*$temperature/r_lg, "lg");
        I(gate) <+ (c_gate_wire + c_gg)*ddt(V(gate)) + g_gg*V(gate) + white_noise(4*`P_K*$temperature*g_gg, "bias");

        // M1 WITH ITS GATE RESISTANCE
        I(gate, gate_int) <+ V(gate, gate_int)/r_gate + white_noise(4*`P_K*$temperature/r_gate, "gate");
        I(gate_int, src) <+ c_gs*ddt(V(gate_int, src));
        I(gate_int, mid) <+ c_gd*ddt(V(gate_int, mid));

        // The channel follows the gate with a lag tau, in a node of its own (1 A/V).
        I(control) <+ V(control) - V(gate_int, src) + tau*ddt(V(control));
        v_gs = V(control);
        i_m1 = i_max*tanh((g_m*v_gs - g_3*v_gs*v_gs*v_gs)/i_max);
        I(mid, src) <+ i_m1 + g_ds1*V(mid, src) + white_noise(s_id, "channel");
        I(mid) <+ c_mid*ddt(V(mid));

        // CASCODE M2, GATE AT AC GROUND
        // M2 carries M1's current, and its gm is taken equal to M1's. Only the pole that gm and
        // c_mid make shows at the ports, so they cannot be fitted apart.
        I(drain, mid) <+ -g_m*V(mid) + g_ds2*V(drain, mid);
        I(gate) <+ g_rev*V(drain) + c_rev*ddt(V(drain));
        I(drain) <+ (c_d + c_drain_wire)*ddt(V(drain));
        I(src) <+ (c_s + c_src_wire)*ddt(V(src));
        I(drain, src) <+ c_sd*ddt(V(drain, src));

        // DEGENERATION AND LOAD
        I(src, ls_end) <+ V(current_ls);
        I(current_ls) <+ l_s*ddt(V(current_ls)) - V(src, ls_end);
        I(ls_end) <+ V(ls_end)/r_ls + white_noise(4*`P_K*$temperature/r_ls, "ls");
        I(drain, ld_end) <+ V(current_ld);
        I(current_ld) <+ l_d*ddt(V(current_ld)) - V(drain, ld_end);
        I(ld_end) <+ V(ld_end)/r_ld + white_noise(4*`P_K*$temperature/r_ld, "ld");

        // OUTPUT MATCH AND TAP
        I(drain, rfout) <+ c_out*ddt(V(drain, rfout));
        I(rfout) <+ (c_o + c_rfout_wire)*ddt(V(rfout));
        if (test)
            I(rfout) <+ c_tap_test*ddt(V(rfout)) + g_tap_test*V(rfout);
        else
            I(rfout) <+ c_tap_receive*ddt(V(rfout)) + g_tap_receive*V(rfout);

        // DETECTOR
        // The envelope node holds the mean of 2 v^2, the square of the rfout amplitude (1 A/V).
        I(envelope) <+ V(envelope) - 2*V(rfout)*V(rfout) + tau_det*ddt(V(envelope));
        rise = k_det*V(envelope)/(1 + V(envelope)/(a_sat*a_sat));
        if (test)
            I(atp) <+ (V(atp) - v_rest - v_offset - rise)/r_pad;
        else
            I(atp) <+ g_pad_off*V(atp);
    end
endmodule
