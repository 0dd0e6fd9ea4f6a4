// Behavioural model of the Weytail channel, from the pin currents to the differential output.
`include "disciplines.vams"

module weytail_channel(in, in_dummy, outp, outn, gnd);
    inout in, in_dummy, outp, outn, gnd;
    electrical in, in_dummy, outp, outn, gnd;

    // STATES
    // Each state is a node whose current is the residue of its equation, so the node voltage solves it.
    electrical drain, pre, coupled, inta, intb_pole, intb, canc_net, canc, out, mirror, stored;

    // PREAMP PAIR
    parameter real rin = 300 from (0:inf);           // input resistance of each half, ohm
    parameter real transimpedance = 1e4 from (0:inf); // sig - dum per ampere of pin current, ohm
    parameter real tau_pre = 2.15e-9 from (0:inf);
    parameter real tau_follower = 0.5e-9 from (0:inf);

    // INTEGRATOR_A
    parameter real tau_coupling = 20e-6 from (0:inf); // input coupling high-pass
    parameter real gain_a = 4 from (0:inf);
    parameter real tau_a = 2.15e-9 from (0:inf);

    // INTEGRATOR_B
    parameter real gain_b = 0.7 from (0:inf);         // DC gain
    parameter real tau_b = 2.15e-9 from (0:inf);
    parameter real tau_zero_b = 13.2e-9 from (0:inf);
    parameter real tau_pole_b = 1.15e-9 from (0:inf);

    // CANCELLER
    parameter real gain_c = 0.9 from (0:inf);         // DC gain, network and pair
    parameter real tau_zero_c = 163e-9 from (0:inf);
    parameter real tau_pole_c = 58.82e-9 from (0:inf);
    parameter real tau_c = 2.15e-9 from (0:inf);      // pair pole

    // RESTORER
    parameter real gain_r = 2 from (0:inf);           // main pair with the baseline loop open
    parameter real tau_r = 2.15e-9 from (0:inf);
    parameter real zone = 10e-3 from (0:inf);         // output at 90% of the current limit, V
    parameter real current_limit = 2.3e-6 from (0:inf);
    parameter real c_integrator = 3.2e-12 from (0:inf);
    parameter real feedback = 0.7 from (0:inf);       // output per volt on the integrator
    parameter real tau_mirror = 4e-9 from (0:inf);    // sense stage and mirrors, lumped behind the tanh
    parameter real tau_reference = 3e-9 from [0:inf); // right-half-plane zero of the baseline reference
    parameter real vcm = 0.6;

    real pin_current, drive, restoring;

    analog begin
        // PREAMP PAIR
        I(in, gnd) <+ V(in, gnd) / rin;
        I(in_dummy, gnd) <+ V(in_dummy, gnd) / rin;

        // A hit draws current out of the pin, so sig - dum rises.
        pin_current = (V(in, gnd) - V(in_dummy, gnd)) / rin;
        I(drain, gnd) <+ V(drain, gnd) + tau_pre * ddt(V(drain, gnd)) + transimpedance * pin_current;
        I(pre, gnd) <+ V(pre, gnd) + tau_follower * ddt(V(pre, gnd)) - V(drain, gnd);

        // SHAPING CHAIN
        I(coupled, gnd) <+ V(coupled, gnd) + tau_coupling * ddt(V(coupled, gnd) - V(pre, gnd));
        I(inta, gnd) <+ V(inta, gnd) + tau_a * ddt(V(inta, gnd)) - gain_a * V(coupled, gnd);

        I(intb_pole, gnd) <+ V(intb_pole, gnd) + tau_b * ddt(V(intb_pole, gnd)) - gain_b * V(inta, gnd);
        I(intb, gnd) <+ V(intb, gnd) + tau_pole_b * ddt(V(intb, gnd))
                        - V(intb_pole, gnd) - tau_zero_b * ddt(V(intb_pole, gnd));

        I(canc_net, gnd) <+ V(canc_net, gnd) + tau_pole_c * ddt(V(canc_net, gnd))
                            - gain_c * (V(intb, gnd) + tau_zero_c * ddt(V(intb, gnd)));
        I(canc, gnd) <+ V(canc, gnd) + tau_c * ddt(V(canc, gnd)) - V(canc_net, gnd);

        // BASELINE LOOP
        // The sense stage and the mirrors are one pole behind the tanh, where they act once the transconductor
        // clips. Ahead of the tanh that pole kept it clipped too long, and the 25 fC undershoot read 6.5 mV
        // against 4.4 mV on the transistors. atanh(0.9) = 1.4722 puts 90% of the current limit at the zone.
        I(mirror, gnd) <+ V(mirror, gnd) + tau_mirror * ddt(V(mirror, gnd)) - tanh(1.4722 * V(out, gnd) / zone);
        restoring = current_limit * V(mirror, gnd);
        I(stored, gnd) <+ c_integrator * ddt(V(stored, gnd)) - restoring;

        // The reference node carries the integrator's current as well, and its feedback device follows it at
        // once, which is a right-half-plane zero in the loop.
        drive = gain_r * V(canc, gnd) - feedback * (V(stored, gnd) - tau_reference * restoring / c_integrator);
        I(out, gnd) <+ V(out, gnd) + tau_r * ddt(V(out, gnd)) - drive;

        // OUTPUTS
        V(outp, gnd) <+ vcm + V(out, gnd) / 2;
        V(outn, gnd) <+ vcm - V(out, gnd) / 2;
    end
endmodule
