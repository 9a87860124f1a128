// cusp-gain behavioural model

`include "constants.vams"
`include "disciplines.vams"

module cusp_gain(vdd, vss, inp, inn, outp, outn, vc, vref, vcm);
    inout vdd, vss, inp, inn, outp, outn, vc, vref, vcm;
    electrical vdd, vss, inp, inn, outp, outn, vc, vref, vcm;
    electrical noise_node, pole_node;

    // control line x = x_slope vc/(2 vref) + x_offset, fitted on cg_ctrl
    parameter real x_slope = 1.0;
    parameter real x_offset = 0.0;
    parameter real x_min = 0.02 from (0:1);
    parameter real x_max = 0.98 from (0:1);

    // gain constant of A = k (1/x)(1 - x)/(1 + x)
    parameter real k = 2.34 from (0:inf);

    // dominant pole at the top and the bottom of the design window
    parameter real x_top = 0.163 from (0:1);
    parameter real x_bottom = 0.837 from (0:1);
    parameter real pole_top = 10e6 from (0:inf);
    parameter real pole_bottom = 10e6 from (0:inf);

    // input offset, white input noise density
    parameter real vos = 0.0;
    parameter real vn = 30e-9 from [0:inf);

    // third order at the input at the top, middle and bottom of the window, and at the output
    parameter real x_middle = 0.5 from (0:1);
    parameter real c3_top = 0.0 from [0:inf);
    parameter real c3_middle = 0.0 from [0:inf);
    parameter real c3_bottom = 0.0 from [0:inf);
    parameter real c3_out = 0.0 from [0:inf);

    // ports
    parameter real idd = 1e-3 from [0:inf);
    parameter real r_in = 1e9 from (0:inf);
    parameter real r_out = 10.0 from (0:inf);
    parameter real r_ctrl = 1e9 from (0:inf);

    real x, x_held, gain, pole, tau, c3_in, vid, v1, v2, v3;

    analog begin
        // x from the control voltage
        x = x_slope * V(vc, vss) / (2.0 * V(vref, vss)) + x_offset;
        x = min(max(x, x_min), x_max);

        // pseudo-exponential law
        gain = k * (1.0 / x) * (1.0 - x) / (1.0 + x);

        // pole, log-linear in x between the window's ends
        pole = pole_top * pow(pole_bottom / pole_top, (x - x_top) / (x_bottom - x_top));
        tau = 1.0 / (2.0 * `M_PI * pole);

        // input third order, linear in x between the knots
        x_held = min(max(x, x_top), x_bottom);
        if (x_held <= x_middle)
            c3_in = c3_top + (c3_middle - c3_top) * (x_held - x_top) / (x_middle - x_top);
        else
            c3_in = c3_middle + (c3_bottom - c3_middle) * (x_held - x_middle) / (x_bottom - x_middle);

        // input noise: a white current into 1 Ohm
        I(noise_node, vss) <+ V(noise_node, vss);
        I(noise_node, vss) <+ white_noise(vn * vn, "input");

        // input difference with offset, noise and third order
        vid = V(inp, inn) + vos + V(noise_node, vss);
        v1 = vid - c3_in * vid * vid * vid;

        // inverting gain through one pole
        v2 = -gain * v1;
        I(pole_node, vss) <+ V(pole_node, vss) - v2;
        I(pole_node, vss) <+ ddt(tau * V(pole_node, vss));

        // output third order and differential drive about vcm
        v3 = V(pole_node, vss) - c3_out * V(pole_node, vss) * V(pole_node, vss) * V(pole_node, vss);
        I(outp, vss) <+ (V(outp, vss) - V(vcm, vss) - 0.5 * v3) / r_out;
        I(outn, vss) <+ (V(outn, vss) - V(vcm, vss) + 0.5 * v3) / r_out;

        // supply current and high-impedance inputs
        I(vdd, vss) <+ idd;
        I(inp, inn) <+ V(inp, inn) / r_in;
        I(vc, vss) <+ V(vc, vss) / r_ctrl;
        I(vref, vss) <+ V(vref, vss) / r_ctrl;
        I(vcm, vss) <+ V(vcm, vss) / r_in;
    end
endmodule
