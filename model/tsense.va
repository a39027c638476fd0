// tsense behavioural model: PTAT output or process monitor reading, supply term, output resistance, supply current and power-down

`include "constants.vams"
`include "disciplines.vams"

module tsense_va(vdd, vss, en, pm, vout);
    inout vdd, vss, vout;
    input en, pm;
    electrical vdd, vss, en, pm, vout;

    // core
    parameter real area_ratio = 8 from (1:inf);             // Q2 units per Q1
    parameter real nf = 1.018 from (0.5:2);                 // effective ideality at tnom
    parameter real tnf = 1.5e-4 from (-0.01:0.01);          // its drift, 1/K
    parameter real r1 = 17.6e3 from (0:inf);                // ohm at tnom
    parameter real tcr1 = 0 from (-0.01:0.01);              // 1/K
    parameter real tcr2 = 0 from (-1e-4:1e-4);              // 1/K^2

    // copy to the mirror, mirror, output resistor
    parameter real copy = 0.6667 from (0:inf);
    parameter real tccopy = 0 from (-0.01:0.01);            // 1/K
    parameter real gain = 2 from (0:inf);
    parameter real tcgain = 0 from (-0.01:0.01);            // 1/K
    parameter real rout = 93e3 from (0:inf);                // ohm at tnom
    parameter real tcrout = 0 from (-0.01:0.01);            // 1/K, Rout's own
    parameter real tc2rout = 0 from (-1e-4:1e-4);           // 1/K^2

    // follower
    parameter real vos = 0;                                 // V at tnom
    parameter real tcvos = 0;                               // V/K
    parameter real ro = 4e3 from (0:inf);                   // ohm

    // supply
    parameter real vnom = 1.2 from (0:inf);                 // V, where vos and vthm were taken
    parameter real psr = 0;                                 // V of output per V of supply
    parameter real idd = 30e-6 from [0:inf);                // A at tnom
    parameter real tcidd = 0 from (-0.1:0.1);               // 1/K

    // process monitor
    parameter real vthm = 0.33 from (0:inf);                // V, reading at tnom
    parameter real tcvthm = -8e-4;                          // V/K
    parameter real tc2vthm = 0;                             // V/K^2
    parameter real nm = 1.4 from [1:3);                     // MNm's slope factor at its current
    parameter real psrm = 0;                                // V of reading per V of supply
    parameter real rom = 20e3 from (0:inf);                 // ohm
    parameter real iddm = 34e-6 from [0:inf);               // A at tnom in monitor mode
    parameter real tciddm = 0 from (-0.1:0.1);              // 1/K

    // power-down
    parameter real ioff = 0.25e-9 from [0:inf);             // A at tnom with en low
    parameter real tcioff = 0.045 from (-1:1);              // 1/K, exponential
    parameter real roff = 3e3 from (0:inf);                 // ohm from vout to vss with en low
    parameter real wen = 0.1 from (0:inf);                  // V, width of the en and pm steps

    parameter real tnom = 27;                               // degC

    real dt, vt, vtnom, n, rscale, routscale, dvbe, iptat, iptatnom, iout, vsource, vmon, step, on, mstep, mon;

    analog begin
        dt = $temperature - (tnom + `P_CELSIUS0);
        vt = `P_K * $temperature / `P_Q;
        vtnom = `P_K * (tnom + `P_CELSIUS0) / `P_Q;

        // delta-VBE across R1, with the HBT's ideality drift as the curvature
        n = nf * (1 + tnf * dt);
        rscale = 1 + tcr1 * dt + tcr2 * dt * dt;
        dvbe = n * vt * ln(area_ratio);
        iptat = dvbe / (r1 * rscale);
        iptatnom = nf * vtnom * ln(area_ratio) / r1;

        // copy, mirror gain, output resistor
        iout = iptat * copy * (1 + tccopy * dt) * gain * (1 + tcgain * dt);

        // en and pm, each a smooth step about half the supply
        // They are clamped cubics, so each is exactly 1 or 0 outside its step.
        step = min(max(0.5 + (V(en, vss) - 0.5 * V(vdd, vss)) / wen, 0), 1);
        on = step * step * (3 - 2 * step);
        mstep = min(max(0.5 + (V(pm, vss) - 0.5 * V(vdd, vss)) / wen, 0), 1);
        mon = mstep * mstep * (3 - 2 * mstep);

        // temperature mode, the follower as a source behind its output resistance
        routscale = 1 + tcrout * dt + tc2rout * dt * dt;
        vsource = iout * rout * routscale + vos + tcvos * dt + psr * (V(vdd, vss) - vnom);

        // monitor mode, MNm's gate-source voltage at the PTAT current
        vmon = vthm + tcvthm * dt + tc2vthm * dt * dt + nm * vt * ln(iptat / iptatnom)
               + psrm * (V(vdd, vss) - vnom);

        // vout pulled to vss when off
        I(vout, vss) <+ on * ((1 - mon) * (V(vout, vss) - vsource) / ro + mon * (V(vout, vss) - vmon) / rom)
                        + (1 - on) * V(vout, vss) / roff;

        // supply current
        I(vdd, vss) <+ on * ((1 - mon) * idd * (1 + tcidd * dt) + mon * iddm * (1 + tciddm * dt))
                       + (1 - on) * ioff * exp(tcioff * dt);
    end
endmodule
