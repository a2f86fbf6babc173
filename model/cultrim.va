// Cultrim oscillator model

`include "constants.vams"
`include "disciplines.vams"

module cultrim_model(xp, xn, vdd, vss, atd, atr);
    inout xp, xn, vdd, vss;
    output atd, atr;
    electrical xp, xn, vdd, vss, atd, atr;
    electrical hold, band, quadrature;

    // sustaining amplifier
    parameter real g0 = 0.77e-3 from (0:inf);
    parameter real ilim = 74e-6 from (0:inf);
    parameter real cin = 172e-15 from [0:inf);
    parameter real rbias = 110e3 from (0:inf);
    parameter real fc = 2.4e9 from (0:inf);
    parameter real qc = 1.0 from (0:inf);

    // peak detector
    parameter real nut = 35e-3 from (0:inf);
    parameter real tau = 13e-9 from (0:inf);
    parameter real ihold = 2e-6 from (0:inf);
    parameter real gdet = 1.0 from (0:inf);
    parameter real voff = 0.0;
    parameter real vatr = 0.6;

    real v, vband, vh, chold, wc;

    analog begin
        v = V(xp, xn);
        wc = 2 * `M_PI * fc;

        // Pass only the carrier band to the transconductor
        // The core is coupled through capacitors and has no gain at DC. A
        // flat gain across the capacitive tank would run away at DC.
        vband = V(band, vss);
        I(band, vss) <+ 1e-3 * (ddt(vband) / wc + (vband - v) / qc + V(quadrature, vss));
        I(quadrature, vss) <+ 1e-3 * (ddt(V(quadrature, vss)) / wc - vband);

        // Limited transconductor and input capacitance, across the tank
        I(xp, xn) <+ -ilim * tanh(g0 * vband / ilim) + cin * ddt(v);

        // Gate bias of each side to VDD
        I(xp, vdd) <+ V(xp, vdd) / rbias;
        I(xn, vdd) <+ V(xn, vdd) / rbias;

        // Followers pull the hold down on each negative peak
        // The hold is in volts below its level with no carrier, and the
        // capacitance sets the small-signal time constant tau.
        vh = V(hold, vss);
        chold = ihold * tau / nut;
        I(hold, vss) <+ chold * ddt(vh) - ihold
            + ihold / 2 * (limexp((vh - v / 2) / nut) + limexp((vh + v / 2) / nut));

        // Reading 2 (ATR - ATD) = voff - 2 gdet vh
        V(atr, vss) <+ vatr;
        V(atd, vss) <+ vatr - voff / 2 + gdet * vh;
    end
endmodule
