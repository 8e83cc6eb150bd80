// Colpitts VCO behavioural model

`include "disciplines.vams"

module vco(tankp, tankn, vdd, vss, vtune, vvar);
    inout tankp, tankn, vdd, vss, vtune, vvar;
    electrical tankp, tankn, vdd, vss, vtune, vvar;
    electrical inductorp, inductorn, gatep, gaten, wellp, welln;

    // inductor halves and their series resistance
    parameter real l = 3.2e-9 from (0:inf);
    parameter real rs = 3.54 from (0:inf);

    // fixed capacitance and parallel loss, each side
    parameter real c0 = 1.5e-12 from [0:inf);
    parameter real gp = 1e-3 from [0:inf);

    // differential transconductor, its limit and its small-signal capacitance
    parameter real gm = 10e-3 from (0:inf);
    parameter real ilim = 1e-3 from (0:inf);
    parameter real itail = 1.25e-3 from [0:inf);
    parameter real cpair = 0;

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

        // fixed capacitance and loss
        I(tankp, vss) <+ ddt(c0 * V(tankp, vss));
        I(tankn, vss) <+ ddt(c0 * V(tankn, vss));
        I(tankp, vdd) <+ gp * V(tankp, vdd);
        I(tankn, vdd) <+ gp * V(tankn, vdd);

        // pair, drawing the tail current and limited by it
        I(tankp, vss) <+ itail;
        I(tankn, vss) <+ itail;
        I(tankp, tankn) <+ -ilim * tanh(gm * V(tankp, tankn) / ilim);

        // Give the pair a charge that follows its current, so that its
        // capacitance falls with the swing as its transconductance does.
        I(tankp, tankn) <+ ddt(cpair / gm * ilim * tanh(gm * V(tankp, tankn) / ilim));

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
