// carvest envelope model: input power in dBm as a voltage on pin, storage, rail and power-good out
`include "constants.vams"
`include "disciplines.vams"

`define SMAX(x, w) (0.5 * ((x) + sqrt((x) * (x) + (w) * (w))))
`define SMIN(a, b, w) (0.5 * ((a) + (b) - sqrt(((a) - (b)) * ((a) - (b)) + (w) * (w))))
`define STEP(x, w) (0.5 * (1 + tanh((x) / (w))))
`define SOFTPLUS(x) ((x) > 30 ? (x) : ln(1 + exp(x)))

module carvest(pin, vstore, rail, pg, vss);
    inout pin, vstore, rail, pg, vss;
    electrical pin, vstore, rail, pg, vss;
    electrical start, track, good;

    branch (rail, vss) follower;
    branch (pg, vss) signal;

    // multiplier
    parameter integer n = 4 from [1:inf);
    parameter real vi0 = 1.0 from (0:inf);       // rf amplitude at 0 dBm
    parameter real vd = 0.3;
    parameter real rpump = 90e3 from (0:inf);    // output resistance at large amplitude
    parameter real rdiode = 5e3 from [0:inf);    // its part that grows as 1/Vi^2, Vi in volts
    parameter real ileak = 0 from [0:inf);       // back through the chain at 1 V of storage
    parameter real mleak = 0.1 from [0:1];

    // limiter
    parameter real glim = 0 from [0:inf);        // leakage of the sense stack
    parameter real vclamp = 3.0;
    parameter real vsoft = 0.02 from (0:inf);
    parameter real gclamp = 1e-3 from (0:inf);

    // regulator
    parameter real vrail = 1.2 from (0:inf);
    parameter real iq0 = 0.9e-6 from [0:inf);    // quiescent draw at vq
    parameter real giq = 0 ;
    parameter real vq = 2.0;
    parameter real vstart = 1.0 from (0:inf);    // storage at which the reference runs
    parameter real tref = 15e-6 from (0:inf);
    parameter real jump = 0.3 from [0:1);        // of vrail, reached at once when the reference runs
    parameter real tjump = 0.1e-6 from (0:inf);
    parameter real vdo = 0.1 from [0:inf);
    parameter real fc = 100e3 from (0:inf);
    parameter real srate = 0.05e6 from (0:inf);   // V/s

    // power-good
    parameter real pgon = 0.96 from (0:1);
    parameter real pgoff = 0.87 from (0:1);
    parameter real tpg = 0.2e-6 from (0:inf);

    // 1 leaves only the multiplier on storage, for comparison with the multiplier alone
    parameter integer alone = 0 from [0:1];

    // internal states are volts on 1 pF; a state's rate is its current over 1 pF
    parameter real cstate = 1e-12;
    parameter real width = 1e-3;

    real p, vi, voc, rout, v, imult, ilim, iq;
    real on, ready, target, limit, out, level, trip;

    analog begin
        p = V(pin, vss);
        v = V(vstore, vss);

        // multiplier: Voc = n (Vi - Vd), Vi = vi0 10^(P/20), Rout = rpump + rdiode / Vi^2
        vi = vi0 * pow(10, p / 20);
        voc = n * (vi - vd);
        rout = rpump + rdiode / (vi * vi + 1e-12);
        imult = `SMAX(voc - v, width) / rout - ileak * pow(`SMAX(v, width), mleak) * tanh(v / 0.05);

        // limiter: soft clamp
        ilim = glim * v + gclamp * vsoft * `SOFTPLUS((v - vclamp) / vsoft);

        // reference: x rises as 2 (1 - exp(-t ln2 / tref)), so it passes 1 after tref
        on = `STEP(v - vstart, 0.02);
        I(start) <+ cstate * ddt(V(start));
        I(start) <+ -cstate * (on * (2 - V(start)) * ln(2) / tref - (1 - on) * V(start) / 1e-6);
        ready = `STEP(V(start) - 1, 0.05);

        // loop: a start step, then one pole at the crossing, slew limited, in dropout below storage;
        // the rail state clears while the reference is down, so a restart begins from zero
        target = vrail * ready;
        limit = `SMIN(target, v - vdo, width);
        I(track) <+ cstate * ddt(V(track));
        I(track) <+ -cstate * srate * tanh(2 * `M_PI * fc * (limit - V(track)) / srate);
        I(track) <+ -cstate * `SMAX(jump * `SMIN(target, v - vdo, width) - V(track), width) / tjump;
        I(track) <+ cstate * (1 - ready) * V(track) / 1e-6;
        out = `SMAX(`SMIN(V(track), v - vdo, width), width);
        V(follower) <+ out;

        // power-good: hysteresis by its own state in the threshold
        level = vrail * (pgon - (pgon - pgoff) * V(good));
        trip = ready * `STEP(out - level, 0.002);
        I(good) <+ cstate * ddt(V(good));
        I(good) <+ -cstate * (trip - V(good)) / tpg;
        V(signal) <+ V(good) * out;

        // storage: multiplier in, limiter, regulator and its load out
        iq = `SMAX(iq0 + giq * (v - vq), 1e-9) * tanh(v / 0.1);
        I(vstore, vss) <+ -imult + (1 - alone) * (ilim + iq - I(follower) - I(signal));
    end
endmodule
