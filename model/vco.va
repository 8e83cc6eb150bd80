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

    // pair transistor: EKV current with an alpha power and mobility reduction
    parameter real ispec = 5e-3 from (0:inf);
    parameter real vth = 0.45;
    parameter real slope = 0.067 from (0:inf);
    parameter real nfactor = 1.3 from (0:inf);
    parameter real clm = 0;
    parameter real alpha = 2 from (0:inf);
    parameter real dibl = 0;
    parameter real theta = 0 from [0:inf);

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

    // varactor half: its MIM, its bias resistor and C(V) = cv + a1 tanh((V - v1)/s1) + a2 tanh((V - v2)/s2)
    parameter real cmim = 0.72e-12 from (0:inf);
    parameter real rbias = 21e3 from (0:inf);
    parameter real cv = 0.5e-12 from [0:inf);
    parameter real a1 = 0.1e-12;
    parameter real v1 = 0;
    parameter real s1 = 0.2 from (0:inf);
    parameter real a2 = 0;
    parameter real v2 = 0;
    parameter real s2 = 0.1 from (0:inf);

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

    // Write ln(1 + exp(x)) in a form that cannot overflow
    analog function real softplus;
        input x;
        real x;
        begin
            softplus = max(x, 0) + ln(1 + exp(-abs(x)));
        end
    endfunction

    // EKV drain current from vgs and vds
    analog function real drain;
        input vgs, vds, ispec, vth, slope, nfactor, clm, alpha, dibl, theta;
        real vgs, vds, ispec, vth, slope, nfactor, clm, alpha, dibl, theta, forward, reverse;
        begin
            forward = softplus((vgs - vth + dibl * vds) / slope);
            reverse = softplus((vgs - vth + dibl * vds - nfactor * vds) / slope);
            drain = ispec * (pow(forward, alpha) - pow(reverse, alpha)) * (1 + clm * vds) / (1 + theta * slope * forward);
        end
    endfunction

    // Integrate C(V) to the charge of one half
    analog function real charge;
        input v, cv, a1, v1, s1, a2, v2, s2;
        real v, cv, a1, v1, s1, a2, v2, s2;
        begin
            charge = cv * v + a1 * s1 * lncosh((v - v1) / s1) + a2 * s2 * lncosh((v - v2) / s2);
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

        // pair transistors
        I(tankp, srcp) <+ drain(V(pairgatep, srcp), V(tankp, srcp), ispec, vth, slope, nfactor, clm, alpha, dibl, theta);
        I(tankn, srcn) <+ drain(V(pairgaten, srcn), V(tankn, srcn), ispec, vth, slope, nfactor, clm, alpha, dibl, theta);
        // Write the pair's charges out in full. OpenVAF gave wrong charges
        // when charge() was called with a second set of coefficients beside
        // the varactor's, and the frequency fell by 4%.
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
        I(gatep, vtune) <+ ddt(charge(V(gatep, vtune), cv, a1, v1, s1, a2, v2, s2));
        I(gaten, vtune) <+ ddt(charge(V(gaten, vtune), cv, a1, v1, s1, a2, v2, s2));
        I(gatep, vvar) <+ V(gatep, vvar) / rbias;
        I(gaten, vvar) <+ V(gaten, vvar) / rbias;
        I(gatep, vtune) <+ ddt(cwire * V(gatep, vtune));
        I(gaten, vtune) <+ ddt(cwire * V(gaten, vtune));
        I(gatep, vss) <+ ddt(csuba * V(gatep, vss));
        I(gaten, vss) <+ ddt(csuba * V(gaten, vss));

        // half B, well on the tank through its MIM, gate at vvar
        I(tankp, wellp) <+ ddt(cmim * V(tankp, wellp));
        I(tankn, welln) <+ ddt(cmim * V(tankn, welln));
        I(vvar, wellp) <+ ddt(charge(V(vvar, wellp), cv, a1, v1, s1, a2, v2, s2));
        I(vvar, welln) <+ ddt(charge(V(vvar, welln), cv, a1, v1, s1, a2, v2, s2));
        I(wellp, vtune) <+ V(wellp, vtune) / rbias;
        I(welln, vtune) <+ V(welln, vtune) / rbias;
        I(vvar, wellp) <+ ddt(cwire * V(vvar, wellp));
        I(vvar, welln) <+ ddt(cwire * V(vvar, welln));
        I(wellp, vss) <+ ddt(csubb * V(wellp, vss));
        I(welln, vss) <+ ddt(csubb * V(welln, vss));
    end
endmodule
