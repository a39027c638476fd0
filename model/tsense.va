// tsense behavioural model: PTAT output, supply term, output resistance, supply current and power-down

`include "constants.vams"
`include "disciplines.vams"

module tsense_va(vdd, vss, en, vout);
    inout vdd, vss, vout;
    input en;
    electrical vdd, vss, en, vout;

    // core
    parameter real area_ratio = 8 from (1:inf);             // Q2 units per Q1
    parameter real nf = 1.018 from (0.5:2);                 // effective ideality at tnom
    parameter real tnf = 1.5e-4 from (-0.01:0.01);          // its drift, 1/K
    parameter real r1 = 17.6e3 from (0:inf);                // ohm at tnom
    parameter real tcr1 = 0 from (-0.01:0.01);              // 1/K, shared by R1 and Rout
    parameter real tcr2 = 0 from (-1e-4:1e-4);              // 1/K^2

    // copy to the mirror, mirror, output resistor
    parameter real copy = 0.6667 from (0:inf);
    parameter real tccopy = 0 from (-0.01:0.01);            // 1/K
    parameter real gain = 2 from (0:inf);
    parameter real tcgain = 0 from (-0.01:0.01);            // 1/K
    parameter real rout = 88e3 from (0:inf);                // ohm at tnom

    // follower
    parameter real vos = 0;                                 // V at tnom
    parameter real tcvos = 0;                               // V/K
    parameter real ro = 4e3 from (0:inf);                   // ohm

    // supply
    parameter real vnom = 1.2 from (0:inf);                 // V, where vos was taken
    parameter real psr = 0;                                 // V of output per V of supply
    parameter real idd = 30e-6 from [0:inf);                // A at tnom
    parameter real tcidd = 0 from (-0.1:0.1);               // 1/K

    // power-down
    parameter real ioff = 0.25e-9 from [0:inf);             // A at tnom with en low
    parameter real tcioff = 0.045 from (-1:1);              // 1/K, exponential
    parameter real roff = 3e3 from (0:inf);                 // ohm from vout to vss with en low
    parameter real wen = 0.1 from (0:inf);                  // V, width of the enable's step

    parameter real tnom = 27;                               // degC

    real dt, vt, n, rscale, dvbe, iptat, iout, vsource, step, on;

    analog begin
        dt = $temperature - (tnom + `P_CELSIUS0);
        vt = `P_K * $temperature / `P_Q;

        // delta-VBE across R1, with the HBT's ideality drift as the curvature
        n = nf * (1 + tnf * dt);
        rscale = 1 + tcr1 * dt + tcr2 * dt * dt;
        dvbe = n * vt * ln(area_ratio);
        iptat = dvbe / (r1 * rscale);

        // copy, mirror gain, output resistor
        iout = iptat * copy * (1 + tccopy * dt) * gain * (1 + tcgain * dt);

        // enable, a smooth step about half the supply
        // It is a clamped cubic, so on is exactly 1 with en high and exactly 0 with en low.
        step = min(max(0.5 + (V(en, vss) - 0.5 * V(vdd, vss)) / wen, 0), 1);
        on = step * step * (3 - 2 * step);

        // follower as a source behind its output resistance, vout pulled to vss when off
        vsource = iout * rout * rscale + vos + tcvos * dt + psr * (V(vdd, vss) - vnom);
        I(vout, vss) <+ on * (V(vout, vss) - vsource) / ro + (1 - on) * V(vout, vss) / roff;

        // supply current
        I(vdd, vss) <+ on * idd * (1 + tcidd * dt) + (1 - on) * ioff * exp(tcioff * dt);
    end
endmodule
