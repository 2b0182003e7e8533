// CTIA amplifier behavioural model, for simulating a column quickly in place of the
// transistor netlist of the ota block. Its parameters at each corner of the specification
// are in models/ota_params.csv, written by models/ota_params.py from one extracted sign-off run.
//
// The signal runs through a transconductor that saturates at the slew currents into the
// dominant pole's node x, a second pole on node y, and a zero between y and the output. The output is a
// Norton source of resistance ro, so the poles hold for the load the benches drive (2 pF);
// the model does not move them with the load. The output clamps softly at vol above vss
// and voh under vdd. Each input has cin to vss. The input-referred noise is white with a flicker corner fc, injected
// as current at the transconductor so that it reaches the output as the signal does.
`include "constants.vams"
`include "disciplines.vams"

module ota_va(vdd, vss, inp, inn, out);
    inout vdd, vss, inp, inn, out;
    electrical vdd, vss, inp, inn, out, x, y;

    parameter real a0 = 1.0e4 from (1:inf);          // DC gain (V/V)
    parameter real fp1 = 50.0 from (0:inf);          // dominant pole (Hz)
    parameter real fp2 = 2.0e6 from (0:inf);         // second pole (Hz)
    parameter real fz = 1.0e7 exclude 0;             // zero (Hz); negative for a right-half-plane zero
    parameter real sr_rise = 0.2e6 from (0:inf);     // rising slew rate (V/s)
    parameter real sr_fall = 0.3e6 from (0:inf);     // falling slew rate (V/s)
    parameter real idd = 4.0e-6 from [0:inf);        // supply current (A)
    parameter real en = 80e-9 from [0:inf);          // white input noise (V/rtHz)
    parameter real fc = 1.0e3 from [0:inf);          // flicker corner (Hz)
    parameter real vol = 0.1 from [0:inf);           // least output above vss (V)
    parameter real voh = 0.1 from [0:inf);           // least output under vdd (V)
    parameter real ro = 100.0 from (0:inf);          // output resistance (ohm)
    parameter real cin = 0.1e-12 from (0:inf);       // each input's capacitance to vss (F)

    // internal scale of the two pole nodes
    parameter real c1 = 1e-12 from (0:inf);
    parameter real r2 = 1e3 from (0:inf);
    parameter real vsoft = 0.002 from (0:inf);       // width of the output clamp's knee (V)
    parameter real gclamp = 1e-3 from (0:inf);       // clamp conductance past the knee (S)

    real r1, gm, irise, ifall, vd, i1, c2, vx, vhi, vlo, clamp, vout;

    analog begin
        r1 = 1.0 / (`M_TWO_PI * fp1 * c1);
        gm = a0 / r1;
        irise = sr_rise * c1;
        ifall = sr_fall * c1;
        c2 = 1.0 / (`M_TWO_PI * fp2 * r2);

        // first stage: a transconductor that saturates at the slew currents
        vd = V(inp, inn);
        if (vd >= 0)
            i1 = irise * tanh(gm * vd / irise);
        else
            i1 = ifall * tanh(gm * vd / ifall);
        vx = V(x, vss);
        vhi = V(vdd, vss) - voh;
        vlo = vol;
        clamp = gclamp * vsoft * (ln(1.0 + limexp((vx - vhi) / vsoft)) - ln(1.0 + limexp((vlo - vx) / vsoft)));
        I(x, vss) <+ vx / r1 + ddt(c1 * vx) - i1 + clamp;
        I(x, vss) <+ white_noise(gm * gm * en * en, "white");
        I(x, vss) <+ flicker_noise(gm * gm * en * en * fc, 1.0, "flicker");

        // second pole
        I(y, vss) <+ (V(y, vss) - vx) / r2 + ddt(c2 * V(y, vss));

        // the zero, and the output behind ro
        vout = V(y, vss) + ddt(V(y, vss)) / (`M_TWO_PI * fz);
        I(out, vss) <+ (V(out, vss) - vout) / ro;

        // the inputs' gate capacitance, which a loop-gain probe at an input needs
        I(inp, vss) <+ ddt(cin * V(inp, vss));
        I(inn, vss) <+ ddt(cin * V(inn, vss));

        // supply current
        I(vdd, vss) <+ idd;
    end
endmodule
