// Behavioural LC tank of the VCO: capacitance per code and control voltage, loss and a saturating pair.

`include "constants.vams"
`include "disciplines.vams"

module tank(tank_p, tank_n, vctrl, b0, b1, b2, b3, vdd, vss);
    inout tank_p, tank_n;
    input vctrl, b0, b1, b2, b3, vdd, vss;
    electrical tank_p, tank_n, vctrl, b0, b1, b2, b3, vdd, vss;

    // CAPACITANCE, DIFFERENTIAL
    (* type="instance" *) parameter real c_fixed = 520e-15 from [0:inf);   // core, divider input and array at code 0
    (* type="instance" *) parameter real c_bit0 = 10e-15 from [0:inf);
    (* type="instance" *) parameter real c_bit1 = 20e-15 from [0:inf);
    (* type="instance" *) parameter real c_bit2 = 40e-15 from [0:inf);
    (* type="instance" *) parameter real c_bit3 = 80e-15 from [0:inf);
    (* type="instance" *) parameter real bit_width = 0.02 from (0:inf);      // V, smooth switching of a bit about vdd/2

    // VARACTOR, LARGE-SIGNAL AT THE OSCILLATION AMPLITUDE
    (* type="instance" *) parameter real c_var_low = 60e-15 from [0:inf);
    (* type="instance" *) parameter real c_var_span = 60e-15 from [0:inf);
    (* type="instance" *) parameter real v_var_mid = 0.9;
    (* type="instance" *) parameter real v_var_width = 0.3 from (0:inf);

    // LOSS AND PAIR
    (* type="instance" *) parameter real g_loss = 0.1e-3 from [0:inf);       // divider input, varactor and array at code 0
    (* type="instance" *) parameter real g_bit0 = 0.02e-3 from [0:inf);
    (* type="instance" *) parameter real g_bit1 = 0.04e-3 from [0:inf);
    (* type="instance" *) parameter real g_bit2 = 0.08e-3 from [0:inf);
    (* type="instance" *) parameter real g_bit3 = 0.16e-3 from [0:inf);
    (* type="instance" *) parameter real gm = 10e-3 from [0:inf);
    (* type="instance" *) parameter real vsat = 0.2 from (0:inf);

    real v, half, on0, on1, on2, on3, c_var, c_total, g_total;

    analog begin
        v = V(tank_p, tank_n);
        half = 0.5*V(vdd, vss);

        on0 = 0.5*(1 + tanh((V(b0, vss) - half)/bit_width));
        on1 = 0.5*(1 + tanh((V(b1, vss) - half)/bit_width));
        on2 = 0.5*(1 + tanh((V(b2, vss) - half)/bit_width));
        on3 = 0.5*(1 + tanh((V(b3, vss) - half)/bit_width));
        c_var = c_var_low + c_var_span*0.5*(1 + tanh((V(vctrl, vss) - v_var_mid)/v_var_width));
        c_total = c_fixed + c_bit0*on0 + c_bit1*on1 + c_bit2*on2 + c_bit3*on3 + c_var;
        g_total = g_loss + g_bit0*on0 + g_bit1*on1 + g_bit2*on2 + g_bit3*on3;

        I(tank_p, tank_n) <+ ddt(c_total*v);
        I(tank_p, tank_n) <+ g_total*v;
        I(tank_p, tank_n) <+ -gm*vsat*tanh(v/vsat);
    end
endmodule
