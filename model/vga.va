// ------------------------------------------------------------
// vga.va  Behavioural model of the drystep-vga amplifier
// ------------------------------------------------------------
`include "disciplines.vams"
`include "constants.vams"

// The gain word is the parameter code (0..7), so one instance is one setting of G0..G6.
// Every per-code parameter is fitted by model/fit.py from transistor benches at one corner.
module vga(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical x, y;

    // gain word
    parameter integer code = 7 from [0:7];

    // gain at 100 MHz, V/V at the input pins
    parameter real gain0 = 1.0    from (0:inf);
    parameter real gain1 = 1.259  from (0:inf);
    parameter real gain2 = 1.585  from (0:inf);
    parameter real gain3 = 1.995  from (0:inf);
    parameter real gain4 = 2.512  from (0:inf);
    parameter real gain5 = 3.162  from (0:inf);
    parameter real gain6 = 3.981  from (0:inf);
    parameter real gain7 = 5.012  from (0:inf);

    // pole pair: natural frequency (Hz) and quality factor
    parameter real fn0 = 8e9 from (0:inf);
    parameter real fn1 = 8e9 from (0:inf);
    parameter real fn2 = 8e9 from (0:inf);
    parameter real fn3 = 8e9 from (0:inf);
    parameter real fn4 = 8e9 from (0:inf);
    parameter real fn5 = 8e9 from (0:inf);
    parameter real fn6 = 8e9 from (0:inf);
    parameter real fn7 = 8e9 from (0:inf);
    parameter real q0 = 0.6 from (0:inf);
    parameter real q1 = 0.6 from (0:inf);
    parameter real q2 = 0.6 from (0:inf);
    parameter real q3 = 0.6 from (0:inf);
    parameter real q4 = 0.6 from (0:inf);
    parameter real q5 = 0.6 from (0:inf);
    parameter real q6 = 0.6 from (0:inf);
    parameter real q7 = 0.6 from (0:inf);

    // zero (Hz) in front of the pole pair; the fit puts it far above the band where there is none
    parameter real fz0 = 1e15 from (0:inf);
    parameter real fz1 = 1e15 from (0:inf);
    parameter real fz2 = 1e15 from (0:inf);
    parameter real fz3 = 1e15 from (0:inf);
    parameter real fz4 = 1e15 from (0:inf);
    parameter real fz5 = 1e15 from (0:inf);
    parameter real fz6 = 1e15 from (0:inf);
    parameter real fz7 = 1e15 from (0:inf);

    // cubic compression, 1/V^2 at the input pins: vout = gain * (v + k3 * v^3)
    parameter real k3_0 = 0.0;
    parameter real k3_1 = 0.0;
    parameter real k3_2 = 0.0;
    parameter real k3_3 = 0.0;
    parameter real k3_4 = 0.0;
    parameter real k3_5 = 0.0;
    parameter real k3_6 = 0.0;
    parameter real k3_7 = 0.0;

    // input offset, V at the input pins
    parameter real vos0 = 0.0;
    parameter real vos1 = 0.0;
    parameter real vos2 = 0.0;
    parameter real vos3 = 0.0;
    parameter real vos4 = 0.0;
    parameter real vos5 = 0.0;
    parameter real vos6 = 0.0;
    parameter real vos7 = 0.0;

    // differential input resistance, ohm
    parameter real rin0 = 5e3 from (0:inf);
    parameter real rin1 = 5e3 from (0:inf);
    parameter real rin2 = 5e3 from (0:inf);
    parameter real rin3 = 5e3 from (0:inf);
    parameter real rin4 = 5e3 from (0:inf);
    parameter real rin5 = 5e3 from (0:inf);
    parameter real rin6 = 5e3 from (0:inf);
    parameter real rin7 = 5e3 from (0:inf);

    // outputs
    parameter real vocm = 1.5;                 // output common mode
    parameter real rout = 1.0  from (0:inf);   // each output, kept low so that a load barely divides

    real gain, fn, q, fz, k3, vos, rin, w0, v, u, z;

    analog begin
        case (code)
            0: begin gain = gain0; fn = fn0; q = q0; fz = fz0; k3 = k3_0; vos = vos0; rin = rin0; end
            1: begin gain = gain1; fn = fn1; q = q1; fz = fz1; k3 = k3_1; vos = vos1; rin = rin1; end
            2: begin gain = gain2; fn = fn2; q = q2; fz = fz2; k3 = k3_2; vos = vos2; rin = rin2; end
            3: begin gain = gain3; fn = fn3; q = q3; fz = fz3; k3 = k3_3; vos = vos3; rin = rin3; end
            4: begin gain = gain4; fn = fn4; q = q4; fz = fz4; k3 = k3_4; vos = vos4; rin = rin4; end
            5: begin gain = gain5; fn = fn5; q = q5; fz = fz5; k3 = k3_5; vos = vos5; rin = rin5; end
            6: begin gain = gain6; fn = fn6; q = q6; fz = fz6; k3 = k3_6; vos = vos6; rin = rin6; end
            default: begin gain = gain7; fn = fn7; q = q7; fz = fz7; k3 = k3_7; vos = vos7; rin = rin7; end
        endcase
        w0 = 2 * `M_PI * fn;

        // input
        I(inp, inn) <+ V(inp, inn) / rin;

        // offset and cubic compression
        v = V(inp, inn) + vos;
        u = gain * (v + k3 * v * v * v);

        // pole pair: x'' / w0^2 + x' / (w0 q) + x = u, with y = x' / w0
        I(x) <+ ddt(V(x)) / w0 - V(y);
        I(y) <+ ddt(V(y)) / w0 + V(y) / q + V(x) - u;

        // output, with the zero: x + x' / wz
        z = V(x) + w0 / (2 * `M_PI * fz) * V(y);
        I(outp) <+ (V(outp) - vocm - z / 2) / rout;
        I(outn) <+ (V(outn) - vocm + z / 2) / rout;
    end
endmodule
