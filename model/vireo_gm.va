// vireo_gm: behavioural model of gm_cell, fitted per corner by the model bench
// Small-signal and distortion use at a settled operating point only: VBN and VBP are not
// ports, so the bias lines lose the cell's gate load, and idd flows at any supply, so the
// model says nothing about start-up.
`include "constants.vams"
`include "disciplines.vams"

module vireo_gm(inp, inn, outp, outn, vctl, vdd, vss);
    inout inp, inn, outp, outn, vctl, vdd, vss;
    electrical inp, inn, outp, outn, vctl, vdd, vss;

    // differential transconductance, i(OUTP) - i(OUTN) against v(INP) - v(INN)
    parameter real gm = 0.5m from (0:inf);
    parameter real gm3 = 0;
    // excess phase: the transconductance lags by w*tau (a lead when tau < 0)
    parameter real tau = 0;
    // output conductance of each side
    parameter real go = 5u from [0:inf);

    // common mode: every output sources icm, zero at vctl = vctl0 with inputs and outputs at vcm
    parameter real vcm = 1.08;
    parameter real vctl0 = 0.9;
    parameter real gctl = 50u from [0:inf);
    parameter real gocm = 5u from [0:inf);
    parameter real gicm = 0;

    parameter real cin = 50f from [0:inf);
    parameter real cout = 50f from [0:inf);
    // the steered loads' gates, to VDD
    parameter real cctl = 300f from [0:inf);
    parameter real idd = 220u from [0:inf);

    real vd, vic, voc, id, icm;

    analog begin
        vd = V(inp, inn);
        vic = (V(inp, vss) + V(inn, vss)) / 2;
        voc = (V(outp, vss) + V(outn, vss)) / 2;

        id = gm * (vd - tau * ddt(vd)) + gm3 * vd * vd * vd;
        // A filter of these cells needs .nodeset at vcm on its nodes. Its common-mode network
        // has an unstable mode once the CMFB outputs rail, and a linear icm lets the operating
        // point latch there at tens of volts.
        icm = gctl * (vctl0 - V(vctl, vss)) - gocm * (voc - vcm) - gicm * (vic - vcm);

        // each output current is taken from VDD, as the cell's PMOS loads do
        I(vdd, outp) <+ icm + id / 2 - go * (V(outp, vss) - voc);
        I(vdd, outn) <+ icm - id / 2 - go * (V(outn, vss) - voc);
        I(vdd, vss) <+ idd;

        I(inp, vss) <+ cin * ddt(V(inp, vss));
        I(inn, vss) <+ cin * ddt(V(inn, vss));
        I(outp, vss) <+ cout * ddt(V(outp, vss));
        I(outn, vss) <+ cout * ddt(V(outn, vss));
        I(vctl, vdd) <+ cctl * ddt(V(vctl, vdd));
    end
endmodule
