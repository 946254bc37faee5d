// anotau: behavioural model of one all-pass delay section, for OpenVAF
//
//   T(s) = K A(s) D(s) / (1 + s/wp)
//   A(s) = (s^2 - s w0/Qz + w0^2) / (s^2 + s w0/Qp + w0^2),  Qz = Q_D + dq, Qp = Q_D - dq
//   D(s) = (1 - s tau0/2 + (s tau0)^2/12) / (1 + s tau0/2 + (s tau0)^2/12)
//
// A(s) is the section's bridge, wp its roll-off pole and D(s) the second-order Pade
// all-pass for the flat delay tau0 of the followers, which one pole cannot carry.
// The group delay at w0 is 2 (Qz + Qp) / w0 + tau0 + 1/(wp (1 + (w0/wp)^2)).
// Parameters come from the all-pass fit of the transistor ac run at the best trim code.
// The model holds from 20 to 36 GHz. It passes DC with gain K, where the macro is
// AC-coupled, and its input draws no current.
//
// Every state is an internal node, scaled to volts, written with ddt. The output is an
// ideal voltage source, so one section's output drives the next section's input.

`include "constants.vams"
`include "disciplines.vams"

module anotau_section(in, out, vss);
    inout in, out, vss;
    electrical in, out, vss;
    electrical z1, z2, p, d1, d2;

    parameter real k = -0.27 from [-10:10];             // gain at w0, sign of the followers
    parameter real f0 = 28e9 from (0:inf);              // centre frequency, Hz
    parameter real qd = 1.8 from (0:inf);               // delay Q, (Qz + Qp)/2
    parameter real dq = 0 from (-inf:inf);              // half the split, (Qz - Qp)/2
    parameter real fp = 70e9 from (0:inf);              // roll-off pole, Hz
    parameter real tau0 = 6.5e-12 from [0:inf);         // flat delay, s

    real w0, qz, qp, tp, td, u, y_bridge, y_delay;

    analog begin
        w0 = `M_TWO_PI * f0;
        qz = qd + dq;
        qp = qd - dq;
        tp = 1 / (`M_TWO_PI * fp);
        td = tau0 / sqrt(12);
        u = V(in, vss);

        // bridge: z1' = w0 z2, z2' = w0 (u - z1 - z2/Qp), y = u - (1/Qz + 1/Qp) z2
        I(z1) <+ ddt(V(z1)) / w0 - V(z2);
        I(z2) <+ ddt(V(z2)) / w0 + V(z1) + V(z2) / qp - u;
        y_bridge = u - (1 / qz + 1 / qp) * V(z2);

        // roll-off pole: tp p' = y_bridge - p
        I(p) <+ tp * ddt(V(p)) + V(p) - y_bridge;

        // flat delay, Pade (2,2): the same bridge with w0 = sqrt(12)/tau0 and Q = 1/sqrt(3)
        I(d1) <+ td * ddt(V(d1)) - V(d2);
        I(d2) <+ td * ddt(V(d2)) + V(d1) + sqrt(3) * V(d2) - V(p);
        y_delay = V(p) - 2 * sqrt(3) * V(d2);

        V(out, vss) <+ k * y_delay;
    end
endmodule
