// ossel_mixer_model: behavioural model of the ossel-mixer for OpenVAF (continuous time only).
//
// Pins: rf, lo, ifo (the IF port) and vb (gate-bias sense input); ground is implicit.
//
// Equations (u = min(max(V(vb), vmin), vmax) - vc):
//   a0 .. a4 = the fit coefficients at frf, linear in frf between the fit
//              frequencies f1 < ... < f5, held at the end values outside f1..f5
//   cl = a0 + a1*u + a2*u^2 + a3*u^3 + a4*u^4 conversion loss, dB
//   g  = 10^(-cl/20)                          voltage conversion gain
//   x  = V(rf) / (1 + (V(rf)/vsat)^(2*smoothness))^(1/(2*smoothness))
//                                             RF through a limiter of the Rapp form
//   I(rf)  <+ V(rf)/r0                        ideal r0 RF port
//   I(lo)  <+ V(lo)/r0                        ideal r0 LO port
//   I(vb)  <+ V(vb)/1e9                       sense input
//   I(ifo) <+ V(ifo)/r0 - (4*g/r0)*x*V(lo)/vlo
//
// The factor 4: the IF current source sees r0 inside in parallel with an r0 load, r0/2, so
// V(ifo) = 2*g*x*V(lo)/vlo. With V(rf) = A cos(wrf t) and V(lo) = vlo cos(wlo t), the tone at
// |frf - flo| has amplitude g*A. A matched source of available power P gives A = sqrt(2*r0*P),
// and the IF power in the load is (g*A)^2/(2*r0) = g^2*P, so the port-to-port loss is cl.
// The limiter acts on the instantaneous RF voltage: it passes small signals unchanged, clips
// at vsat, and smoothness sets how sharp its knee is.
//
// The LO is normalised linearly by vlo, so the loss holds at the LO power that gives vlo only.
// The bias is held to the fitted axis [vmin, vmax]: the polynomial is not extrapolated.

`include "disciplines.vams"

module ossel_mixer_model(rf, lo, ifo, vb);
    inout rf, lo, ifo, vb;
    electrical rf, lo, ifo, vb;

    // Hz, RF frequency the instance is used at; an instance parameter, so one .model serves all
    (* type="instance" *) parameter real frf = 18e9 from (0:inf);

    // fit frequencies, Hz
    parameter real f1 = 6e9 from (0:inf);
    parameter real f2 = 12e9 from (f1:inf);
    parameter real f3 = 18e9 from (f2:inf);
    parameter real f4 = 24e9 from (f3:inf);
    parameter real f5 = 30e9 from (f4:inf);

    // conversion loss at fi: a0_i (dB) + a1_i (dB/V) * u + a2_i (dB/V^2) * u^2
    //                        + a3_i (dB/V^3) * u^3 + a4_i (dB/V^4) * u^4
    parameter real a0_1 = 0.0;
    parameter real a0_2 = 0.0;
    parameter real a0_3 = 0.0;
    parameter real a0_4 = 0.0;
    parameter real a0_5 = 0.0;
    parameter real a1_1 = 0.0;
    parameter real a1_2 = 0.0;
    parameter real a1_3 = 0.0;
    parameter real a1_4 = 0.0;
    parameter real a1_5 = 0.0;
    parameter real a2_1 = 0.0;
    parameter real a2_2 = 0.0;
    parameter real a2_3 = 0.0;
    parameter real a2_4 = 0.0;
    parameter real a2_5 = 0.0;
    parameter real a3_1 = 0.0;
    parameter real a3_2 = 0.0;
    parameter real a3_3 = 0.0;
    parameter real a3_4 = 0.0;
    parameter real a3_5 = 0.0;
    parameter real a4_1 = 0.0;
    parameter real a4_2 = 0.0;
    parameter real a4_3 = 0.0;
    parameter real a4_4 = 0.0;
    parameter real a4_5 = 0.0;

    parameter real vc = 0.0;                    // V, centre of the fitted bias axis
    parameter real vmin = -10.0;                // V, low end of the fitted bias axis
    parameter real vmax = 10.0 from [vmin:inf); // V, high end of the fitted bias axis
    parameter real vsat = 1e3 from (0:inf);     // V, limiter's saturation; 1 kV does not compress
    parameter real smoothness = 1.0 from [0.5:inf); // limiter's knee, Rapp's p
    // V, LO pin amplitude at 4 dBm from a 50 ohm source into 50 ohm: sqrt(2*50*10^0.4*1e-3)
    parameter real vlo = 0.5012 from (0:inf);
    parameter real r0 = 50.0 from (0:inf);      // ohm, port resistance of RF, LO and IF

    real w, a0, a1, a2, a3, a4, u, cl, g, x, rf2;

    analog begin
        // piecewise-linear in frf; w is the weight of the upper fit frequency
        if (frf <= f1) begin
            a0 = a0_1; a1 = a1_1; a2 = a2_1; a3 = a3_1; a4 = a4_1;
        end else if (frf <= f2) begin
            w = (frf - f1) / (f2 - f1);
            a0 = a0_1 + w*(a0_2 - a0_1); a1 = a1_1 + w*(a1_2 - a1_1); a2 = a2_1 + w*(a2_2 - a2_1);
            a3 = a3_1 + w*(a3_2 - a3_1); a4 = a4_1 + w*(a4_2 - a4_1);
        end else if (frf <= f3) begin
            w = (frf - f2) / (f3 - f2);
            a0 = a0_2 + w*(a0_3 - a0_2); a1 = a1_2 + w*(a1_3 - a1_2); a2 = a2_2 + w*(a2_3 - a2_2);
            a3 = a3_2 + w*(a3_3 - a3_2); a4 = a4_2 + w*(a4_3 - a4_2);
        end else if (frf <= f4) begin
            w = (frf - f3) / (f4 - f3);
            a0 = a0_3 + w*(a0_4 - a0_3); a1 = a1_3 + w*(a1_4 - a1_3); a2 = a2_3 + w*(a2_4 - a2_3);
            a3 = a3_3 + w*(a3_4 - a3_3); a4 = a4_3 + w*(a4_4 - a4_3);
        end else if (frf <= f5) begin
            w = (frf - f4) / (f5 - f4);
            a0 = a0_4 + w*(a0_5 - a0_4); a1 = a1_4 + w*(a1_5 - a1_4); a2 = a2_4 + w*(a2_5 - a2_4);
            a3 = a3_4 + w*(a3_5 - a3_4); a4 = a4_4 + w*(a4_5 - a4_4);
        end else begin
            a0 = a0_5; a1 = a1_5; a2 = a2_5; a3 = a3_5; a4 = a4_5;
        end

        u = min(max(V(vb), vmin), vmax) - vc;
        cl = a0 + u*(a1 + u*(a2 + u*(a3 + u*a4)));
        g = pow(10.0, -cl/20.0);
        // the 1e-30 keeps the derivative of pow finite at V(rf) = 0 when smoothness < 1
        rf2 = V(rf)*V(rf)/(vsat*vsat) + 1e-30;
        x = V(rf) / pow(1.0 + pow(rf2, smoothness), 0.5/smoothness);

        I(rf) <+ V(rf)/r0;
        I(lo) <+ V(lo)/r0;
        I(vb) <+ V(vb)/1e9;
        I(ifo) <+ V(ifo)/r0 - (4.0*g/r0)*x*V(lo)/vlo;
    end
endmodule
