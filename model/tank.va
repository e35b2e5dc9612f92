// Behavioural LC tank of the VCO: capacitance and loss per code, control voltage, amplitude and frequency, with a saturating pair.

`include "constants.vams"
`include "disciplines.vams"

module tank(tank_p, tank_n, vctrl, b0, b1, b2, b3, vdd, vss);
    inout tank_p, tank_n;
    input vctrl, b0, b1, b2, b3, vdd, vss;
    electrical tank_p, tank_n, vctrl, b0, b1, b2, b3, vdd, vss;
    electrical quad, amp;                                                    // leaky integral of v, amplitude

    // CAPACITANCE, DIFFERENTIAL
    (* type="instance" *) parameter real c_fixed = 310e-15 from [0:inf);   // pair, divider input and array at code 0
    (* type="instance" *) parameter real c_bit0 = 10e-15 from [0:inf);
    (* type="instance" *) parameter real c_bit1 = 20e-15 from [0:inf);
    (* type="instance" *) parameter real c_bit2 = 40e-15 from [0:inf);
    (* type="instance" *) parameter real c_bit3 = 80e-15 from [0:inf);
    (* type="instance" *) parameter real bit_width = 0.02 from (0:inf);      // V, smooth switching of a bit about vdd/2

    // VARACTOR, LARGE-SIGNAL AT THE AMPLITUDE
    (* type="instance" *) parameter real c_var_low = 60e-15 from [0:inf);
    (* type="instance" *) parameter real c_var_span = 60e-15 from [0:inf);
    (* type="instance" *) parameter real v_var_mid = 0.9;
    (* type="instance" *) parameter real v_var_width = 0.3 from (0:inf);
    (* type="instance" *) parameter real k_var_mid = 0;                     // V/V of amplitude
    (* type="instance" *) parameter real k_var_width = 0;                   // V/V of amplitude
    (* type="instance" *) parameter real g_var_low = 0;
    (* type="instance" *) parameter real g_var_span = 0;

    // PAIR IN TRIODE
    (* type="instance" *) parameter real v_knee = 1.1;
    (* type="instance" *) parameter real v_knee_width = 0.05 from (0:inf);
    (* type="instance" *) parameter real c_triode = 0;                      // F/V
    (* type="instance" *) parameter real c_triode2 = 0;                     // F/V^2
    (* type="instance" *) parameter real c_disp = 0;                        // F/Hz
    (* type="instance" *) parameter real c_disp_triode = 0;                 // F/Hz/V
    (* type="instance" *) parameter real g_triode = 0;                      // S/V
    (* type="instance" *) parameter real g_disp = 0;                        // S/Hz
    (* type="instance" *) parameter real g_disp_triode = 0;                 // S/Hz/V

    // LOSS AND PAIR
    (* type="instance" *) parameter real g_loss = 0.1e-3 from [0:inf);       // array at code 0
    (* type="instance" *) parameter real g_bit0 = 0.02e-3 from [0:inf);      // at f_ref, rising as frequency squared
    (* type="instance" *) parameter real g_bit1 = 0.04e-3 from [0:inf);
    (* type="instance" *) parameter real g_bit2 = 0.08e-3 from [0:inf);
    (* type="instance" *) parameter real g_bit3 = 0.16e-3 from [0:inf);
    (* type="instance" *) parameter real gm = 10e-3 from [0:inf);
    (* type="instance" *) parameter real vsat = 0.2 from (0:inf);

    // AMPLITUDE AND FREQUENCY
    (* type="instance" *) parameter real f_ref = 4.85e9 from (0:inf);
    (* type="instance" *) parameter real l_tank = 1.9e-9 from (0:inf);      // H, gives f_ref at code 8, 0.9 V and a_ref
    (* type="instance" *) parameter real a_ref = 1.3 from (0:inf);          // V, differential peak
    (* type="instance" *) parameter real tau_amp = 100e-12 from (0:inf);
    (* type="instance" *) parameter real tau_quad = 2e-9 from (0:inf);

    real v, half, on0, on1, on2, on3, a, x, depth, shape, c_var, g_var, c_base;
    real omega_ref, omega, offset, c_total, g_total, g_bits, quadrature;

    analog begin
        v = V(tank_p, tank_n);
        half = 0.5*V(vdd, vss);
        omega_ref = 2*`M_PI*f_ref;
        a = V(amp);

        // bits
        on0 = 0.5*(1 + tanh((V(b0, vss) - half)/bit_width));
        on1 = 0.5*(1 + tanh((V(b1, vss) - half)/bit_width));
        on2 = 0.5*(1 + tanh((V(b2, vss) - half)/bit_width));
        on3 = 0.5*(1 + tanh((V(b3, vss) - half)/bit_width));

        // triode depth of the pair
        x = (a - v_knee)/v_knee_width;
        depth = v_knee_width*(max(x, 0) + ln(1 + exp(-abs(x))));

        // varactor at the amplitude
        shape = 0.5*(1 + tanh((V(vctrl, vss) - v_var_mid - k_var_mid*(a - a_ref))/(v_var_width + k_var_width*(a - a_ref))));
        c_var = c_var_low + c_var_span*shape;
        g_var = g_var_low + g_var_span*shape;

        // frequency
        c_base = c_fixed + c_bit0*on0 + c_bit1*on1 + c_bit2*on2 + c_bit3*on3 + c_var + c_triode*depth + c_triode2*depth*depth;
        omega = 1/sqrt(l_tank*c_base);
        offset = (omega - omega_ref)/(2*`M_PI);

        c_total = c_base + offset*(c_disp + c_disp_triode*depth);
        g_bits = (g_bit0*on0 + g_bit1*on1 + g_bit2*on2 + g_bit3*on3)*(omega/omega_ref)*(omega/omega_ref);
        g_total = g_loss + g_bits + g_var + g_triode*depth + offset*(g_disp + g_disp_triode*depth);

        I(tank_p, tank_n) <+ ddt(c_total*v);
        I(tank_p, tank_n) <+ g_total*v - gm*vsat*tanh(v/vsat);

        // quadrature amplitude, filtered
        // The quadrature is a leaky integral of v, not dv/dt: a bare differentiator under the trapezoidal
        // rule rings at every rejected step, and the d_cosim events of the band search reject many.
        I(quad) <+ V(quad) - omega_ref*tau_quad*v;
        I(quad) <+ ddt(tau_quad*V(quad));
        quadrature = V(quad)*sqrt(1 + pow(omega*tau_quad, 2))/(omega_ref*tau_quad);
        I(amp) <+ V(amp) - sqrt(v*v + quadrature*quadrature + 1e-6);
        I(amp) <+ ddt(tau_amp*V(amp));
    end
endmodule
