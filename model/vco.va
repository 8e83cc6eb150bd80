// Colpitts VCO behavioural model

`include "disciplines.vams"

module vco(tankp, tankn, vdd, vss, vtune, vvar);
    inout tankp, tankn, vdd, vss, vtune, vvar;
    electrical tankp, tankn, vdd, vss, vtune, vvar;
    electrical inductorp, inductorn, gatep, gaten, wellp, welln;
    electrical srcp, srcn, pairgatep, pairgaten, blocksp, blocksn, blocktsp, blocktsn, blocksgp, blocksgn;

    // inductor halves and their series resistance
    parameter real l = 3.2e-9 from (0:inf);
    parameter real rs = 3.54 from (0:inf);

    // fixed capacitance and conductance of each shunt and branch of a side, over tank, source and gate
    parameter real ct = 1.5e-12;
    parameter real gt = 1e-3;
    parameter real cs = 0;
    parameter real gs = 0;
    parameter real cg = 0;
    parameter real gg = 0;
    parameter real cts = 0;
    parameter real gts = 0;
    parameter real ctg = 0;
    parameter real gtg = 0;
    parameter real csg = 0;
    parameter real gsg = 0;

    // capacitive divider, coupling MIM to the far tank, gate resistor to vdd, tail sink
    parameter real c1 = 0.86e-12 from (0:inf);
    parameter real c2 = 1.33e-12 from (0:inf);
    parameter real cc = 0.67e-12 from (0:inf);
    parameter real rg = 21e3 from (0:inf);
    parameter real itail = 1.25e-3 from [0:inf);

    // pair transistor: Id = ilimit (1 + tanh((vgs - vt)/vs))/2 and its output conductance at the running bias
    parameter real ilimit = 5e-3 from (0:inf);
    parameter real vt = 0.8;
    parameter real vs = 0.1 from (0:inf);
    parameter real gds = 0 from [0:inf);

    // pair transistor: gate-source, gate-drain and drain-source C(V), each in the varactor's form of its own voltage
    parameter real gs_cv = 0;
    parameter real gs_a1 = 0;
    parameter real gs_v1 = 0;
    parameter real gs_s1 = 0.2 from (0:inf);
    parameter real gs_a2 = 0;
    parameter real gs_v2 = 0;
    parameter real gs_s2 = 0.2 from (0:inf);
    parameter real gd_cv = 0;
    parameter real gd_a1 = 0;
    parameter real gd_v1 = 0;
    parameter real gd_s1 = 0.2 from (0:inf);
    parameter real gd_a2 = 0;
    parameter real gd_v2 = 0;
    parameter real gd_s2 = 0.2 from (0:inf);
    parameter real ds_cv = 0;
    parameter real ds_a1 = 0;
    parameter real ds_v1 = 0;
    parameter real ds_s1 = 0.2 from (0:inf);
    parameter real ds_a2 = 0;
    parameter real ds_v2 = 0;
    parameter real ds_s2 = 0.2 from (0:inf);

    // varactor half: its MIM, its bias resistor and C(V) = sum of cvk x^k, x = (2V - cv_low - cv_high)/(cv_high - cv_low)
    parameter real cmim = 0.72e-12 from (0:inf);
    parameter real rbias = 21e3 from (0:inf);
    parameter real cv_low = -1;
    parameter real cv_high = 1.4;
    parameter real cv0 = 0.5e-12;
    parameter real cv1 = 0;
    parameter real cv2 = 0;
    parameter real cv3 = 0;
    parameter real cv4 = 0;
    parameter real cv5 = 0;
    parameter real cv6 = 0;
    parameter real cv7 = 0;
    parameter real cv8 = 0;
    parameter real cv9 = 0;
    parameter real cv10 = 0;
    parameter real cv11 = 0;
    parameter real cv12 = 0;
    parameter real cv13 = 0;
    parameter real cv14 = 0;
    parameter real cv15 = 0;
    parameter real cv16 = 0;

    // wiring across each varactor and from each half's tank-side node to the substrate
    parameter real cwire = 0 from [0:inf);
    parameter real csuba = 0 from [0:inf);
    parameter real csubb = 0 from [0:inf);

    branch (vdd, inductorp) coilp;
    branch (vdd, inductorn) coiln;

    // Write log(cosh(x)) in a form that cannot overflow
    analog function real lncosh;
        input x;
        real x;
        begin
            lncosh = abs(x) + ln(1 + exp(-2 * abs(x))) - ln(2);
        end
    endfunction

    // Integrate the polynomial C(V) of one half to its charge
    // Hold C at its end values outside the fitted range, where the
    // polynomial would run away, as the operating point's steps may go there.
    analog function real charge;
        input v, low, high, c0, c1, c2, c3, c4, c5, c6, c7, c8, c9, c10, c11, c12, c13, c14, c15, c16;
        real v, low, high, c0, c1, c2, c3, c4, c5, c6, c7, c8, c9, c10, c11, c12, c13, c14, c15, c16;
        real half, x, held, capacitance, integral;
        begin
            half = (high - low) / 2;
            x = (v - (high + low) / 2) / half;
            held = min(max(x, -1), 1);
            // Run Horner's rule on C(V) and on its integral
            capacitance = c16;
            integral = c16 / 17;
            capacitance = capacitance * held + c15;
            integral = integral * held + c15 / 16;
            capacitance = capacitance * held + c14;
            integral = integral * held + c14 / 15;
            capacitance = capacitance * held + c13;
            integral = integral * held + c13 / 14;
            capacitance = capacitance * held + c12;
            integral = integral * held + c12 / 13;
            capacitance = capacitance * held + c11;
            integral = integral * held + c11 / 12;
            capacitance = capacitance * held + c10;
            integral = integral * held + c10 / 11;
            capacitance = capacitance * held + c9;
            integral = integral * held + c9 / 10;
            capacitance = capacitance * held + c8;
            integral = integral * held + c8 / 9;
            capacitance = capacitance * held + c7;
            integral = integral * held + c7 / 8;
            capacitance = capacitance * held + c6;
            integral = integral * held + c6 / 7;
            capacitance = capacitance * held + c5;
            integral = integral * held + c5 / 6;
            capacitance = capacitance * held + c4;
            integral = integral * held + c4 / 5;
            capacitance = capacitance * held + c3;
            integral = integral * held + c3 / 4;
            capacitance = capacitance * held + c2;
            integral = integral * held + c2 / 3;
            capacitance = capacitance * held + c1;
            integral = integral * held + c1 / 2;
            capacitance = capacitance * held + c0;
            integral = integral * held + c0 / 1;
            charge = half * (integral * held + capacitance * (x - held));
        end
    endfunction

    analog begin
        // inductor halves
        V(coilp) <+ ddt(l * I(coilp));
        V(coiln) <+ ddt(l * I(coiln));
        I(inductorp, tankp) <+ V(inductorp, tankp) / rs;
        I(inductorn, tankn) <+ V(inductorn, tankn) / rs;

        // divider, coupling, gate bias and tail
        I(tankp, srcp) <+ ddt(c1 * V(tankp, srcp));
        I(tankn, srcn) <+ ddt(c1 * V(tankn, srcn));
        I(srcp, vss) <+ ddt(c2 * V(srcp, vss));
        I(srcn, vss) <+ ddt(c2 * V(srcn, vss));
        I(pairgatep, tankn) <+ ddt(cc * V(pairgatep, tankn));
        I(pairgaten, tankp) <+ ddt(cc * V(pairgaten, tankp));
        I(pairgatep, vdd) <+ V(pairgatep, vdd) / rg;
        I(pairgaten, vdd) <+ V(pairgaten, vdd) / rg;
        I(srcp, vss) <+ itail;
        I(srcn, vss) <+ itail;
        // Hold each source to vss through 10 Mohm. With an ideal tail alone, the
        // operating point could settle at a source near -5e19 V, where the tail
        // and the saturated tanh balance only in round-off. It draws 50 nA.
        I(srcp, vss) <+ V(srcp, vss) / 10e6;
        I(srcn, vss) <+ V(srcn, vss) / 10e6;

        // pair transistors
        I(tankp, srcp) <+ ilimit * (1 + tanh((V(pairgatep, srcp) - vt) / vs)) / 2;
        I(tankn, srcn) <+ ilimit * (1 + tanh((V(pairgaten, srcn) - vt) / vs)) / 2;
        // Put the output conductance behind the tank-source block, so that
        // the tanh current alone carries the bias.
        I(tankp, blocktsp) <+ gds * V(tankp, blocktsp);
        I(tankn, blocktsn) <+ gds * V(tankn, blocktsn);
        // Write the pair's charges out in full. OpenVAF gave wrong charges
        // when one analog function was called with two sets of coefficients,
        // and the frequency fell by 4%.
        I(pairgatep, srcp) <+ ddt(gs_cv * V(pairgatep, srcp) + gs_a1 * gs_s1 * lncosh((V(pairgatep, srcp) - gs_v1) / gs_s1) + gs_a2 * gs_s2 * lncosh((V(pairgatep, srcp) - gs_v2) / gs_s2));
        I(pairgaten, srcn) <+ ddt(gs_cv * V(pairgaten, srcn) + gs_a1 * gs_s1 * lncosh((V(pairgaten, srcn) - gs_v1) / gs_s1) + gs_a2 * gs_s2 * lncosh((V(pairgaten, srcn) - gs_v2) / gs_s2));
        I(pairgatep, tankp) <+ ddt(gd_cv * V(pairgatep, tankp) + gd_a1 * gd_s1 * lncosh((V(pairgatep, tankp) - gd_v1) / gd_s1) + gd_a2 * gd_s2 * lncosh((V(pairgatep, tankp) - gd_v2) / gd_s2));
        I(pairgaten, tankn) <+ ddt(gd_cv * V(pairgaten, tankn) + gd_a1 * gd_s1 * lncosh((V(pairgaten, tankn) - gd_v1) / gd_s1) + gd_a2 * gd_s2 * lncosh((V(pairgaten, tankn) - gd_v2) / gd_s2));
        I(tankp, srcp) <+ ddt(ds_cv * V(tankp, srcp) + ds_a1 * ds_s1 * lncosh((V(tankp, srcp) - ds_v1) / ds_s1) + ds_a2 * ds_s2 * lncosh((V(tankp, srcp) - ds_v2) / ds_s2));
        I(tankn, srcn) <+ ddt(ds_cv * V(tankn, srcn) + ds_a1 * ds_s1 * lncosh((V(tankn, srcn) - ds_v1) / ds_s1) + ds_a2 * ds_s2 * lncosh((V(tankn, srcn) - ds_v2) / ds_s2));

        // Put the fixed conductances that would draw bias current behind a
        // 1 nF block, so that they act at the carrier and leave the bias alone.
        I(tankp, vss) <+ ddt(ct * V(tankp, vss));
        I(tankn, vss) <+ ddt(ct * V(tankn, vss));
        I(tankp, vdd) <+ gt * V(tankp, vdd);
        I(tankn, vdd) <+ gt * V(tankn, vdd);
        I(srcp, vss) <+ ddt(cs * V(srcp, vss));
        I(srcn, vss) <+ ddt(cs * V(srcn, vss));
        I(srcp, blocksp) <+ gs * V(srcp, blocksp);
        I(srcn, blocksn) <+ gs * V(srcn, blocksn);
        I(blocksp, vss) <+ ddt(1e-9 * V(blocksp, vss));
        I(blocksn, vss) <+ ddt(1e-9 * V(blocksn, vss));
        I(pairgatep, vss) <+ ddt(cg * V(pairgatep, vss));
        I(pairgaten, vss) <+ ddt(cg * V(pairgaten, vss));
        I(pairgatep, vdd) <+ gg * V(pairgatep, vdd);
        I(pairgaten, vdd) <+ gg * V(pairgaten, vdd);
        I(tankp, srcp) <+ ddt(cts * V(tankp, srcp));
        I(tankn, srcn) <+ ddt(cts * V(tankn, srcn));
        I(tankp, blocktsp) <+ gts * V(tankp, blocktsp);
        I(tankn, blocktsn) <+ gts * V(tankn, blocktsn);
        I(blocktsp, srcp) <+ ddt(1e-9 * V(blocktsp, srcp));
        I(blocktsn, srcn) <+ ddt(1e-9 * V(blocktsn, srcn));
        I(tankp, pairgatep) <+ ddt(ctg * V(tankp, pairgatep));
        I(tankn, pairgaten) <+ ddt(ctg * V(tankn, pairgaten));
        I(tankp, pairgatep) <+ gtg * V(tankp, pairgatep);
        I(tankn, pairgaten) <+ gtg * V(tankn, pairgaten);
        I(srcp, pairgatep) <+ ddt(csg * V(srcp, pairgatep));
        I(srcn, pairgaten) <+ ddt(csg * V(srcn, pairgaten));
        I(srcp, blocksgp) <+ gsg * V(srcp, blocksgp);
        I(srcn, blocksgn) <+ gsg * V(srcn, blocksgn);
        I(blocksgp, pairgatep) <+ ddt(1e-9 * V(blocksgp, pairgatep));
        I(blocksgn, pairgaten) <+ ddt(1e-9 * V(blocksgn, pairgaten));

        // half A, gate on the tank through its MIM, well at vtune
        I(tankp, gatep) <+ ddt(cmim * V(tankp, gatep));
        I(tankn, gaten) <+ ddt(cmim * V(tankn, gaten));
        I(gatep, vtune) <+ ddt(charge(V(gatep, vtune), cv_low, cv_high, cv0, cv1, cv2, cv3, cv4, cv5, cv6, cv7, cv8, cv9, cv10, cv11, cv12, cv13, cv14, cv15, cv16));
        I(gaten, vtune) <+ ddt(charge(V(gaten, vtune), cv_low, cv_high, cv0, cv1, cv2, cv3, cv4, cv5, cv6, cv7, cv8, cv9, cv10, cv11, cv12, cv13, cv14, cv15, cv16));
        I(gatep, vvar) <+ V(gatep, vvar) / rbias;
        I(gaten, vvar) <+ V(gaten, vvar) / rbias;
        I(gatep, vtune) <+ ddt(cwire * V(gatep, vtune));
        I(gaten, vtune) <+ ddt(cwire * V(gaten, vtune));
        I(gatep, vss) <+ ddt(csuba * V(gatep, vss));
        I(gaten, vss) <+ ddt(csuba * V(gaten, vss));

        // half B, well on the tank through its MIM, gate at vvar
        I(tankp, wellp) <+ ddt(cmim * V(tankp, wellp));
        I(tankn, welln) <+ ddt(cmim * V(tankn, welln));
        I(vvar, wellp) <+ ddt(charge(V(vvar, wellp), cv_low, cv_high, cv0, cv1, cv2, cv3, cv4, cv5, cv6, cv7, cv8, cv9, cv10, cv11, cv12, cv13, cv14, cv15, cv16));
        I(vvar, welln) <+ ddt(charge(V(vvar, welln), cv_low, cv_high, cv0, cv1, cv2, cv3, cv4, cv5, cv6, cv7, cv8, cv9, cv10, cv11, cv12, cv13, cv14, cv15, cv16));
        I(wellp, vtune) <+ V(wellp, vtune) / rbias;
        I(welln, vtune) <+ V(welln, vtune) / rbias;
        I(vvar, wellp) <+ ddt(cwire * V(vvar, wellp));
        I(vvar, welln) <+ ddt(cwire * V(vvar, welln));
        I(wellp, vss) <+ ddt(csubb * V(wellp, vss));
        I(welln, vss) <+ ddt(csubb * V(welln, vss));
    end
endmodule
