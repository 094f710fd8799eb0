// olf_ota: behavioural model of OleLineFront's fully differential two-stage Miller OTA
// (olf_ota_lna, olf_ota_flt), written as its equations; continuous time, ddt() only (OpenVAF).
// Compiled by `make model` into build/model/olf_ota.osdi; loaded with `pre_osdi` (or spice.osdi).
// Its parameters are solved from each corner's transistor figures by model/extract.tcl, inside the
// bench `model` (model/modelbench.tcl); nothing here is tuned by hand.
//
// Differential path, one side of the half circuit (the other side is its mirror):
//   stage 1   i1 = i1max tanh(gm1 (vinp - vinn)/2 / i1max)  into node n1 (r1, c1 to vss)
//   Miller    rz in series with cc from n1 to the output
//   excess    v(n2) = v(n1)/(1 + s tau3): the OTA's poles beyond the second (the Miller zero's
//             resistor with node 1, the output devices' gate capacitances) lumped in one
//   stage 2   y = gm2 v(n2) + gcm v(ncm), the drive that pulls the output down, with the output
//             common-mode correction (below) in it; the class-A output stage turns the drive into
//             its source device's current ip = isnk - lim(y): lim() has slope 1 at 0 and
//             saturates at isnk (the source device cut off) or -isrc (its full gate drive);
//             the sink device carries isnk. Out of the output (r2 in all, cl to vss), about the
//             output's rest level vq = vocm + vcmo:
//               i = isnk tanh(vout/vkn) (1 + lamn (vout - vq))
//                   - ip tanh((vdd - vout)/vkp') (1 + lamp (vq - vout))
//                   + (1/r2 - (lamn + lamp) isnk) (vout - vq)
//             tanh(vout/vkn) and tanh((vdd - vout)/vkp'): each device's triode near its rail; the
//             source device's knee follows its current, vkp' = vkp (ip/isnk)^kv (its saturation
//             voltage grows with its drive);
//             lamn, lamp: each device's output conductance over its current, so that the source
//             device's share of 1/r2 (lamp isnk at rest) follows its current ip and leaves with it
//             at cut-off; the rest of 1/r2 (the CM sense, the Miller path) stays linear.
//   small signal: A0 = gm1 r1 gm2 r2, GBW ~ gm1/cc, p2 ~ gm2 cc/(c1 cl + c1 cc + cl cc),
//                 zero 1/(cc (1/gm2 - rz)) in the right half plane while rz < 1/gm2.
// Output common mode: ecm = (voutp + voutn)/2 - vq, through one pole, v(ncm) = ecm/(1 + s tauc),
//   enters each side's stage-2 drive as gcm v(ncm), so the CMFB's correction passes through the
//   output stage's limit as the transistors' does (their CMFB moves the first stage's loads, which
//   drive stage 2); gcm and tauc are fed from the OTA's measured CM loop gain, which falls as 1/f
//   over the band where the pole puts the model's.
// Input: cin from each input to vss (the input pair's gates, differential drive); no DC current.
// Noise: the input pair's white density vn (differential, V/rtHz) and its flicker corner fc (Hz),
//   as currents at n1 (gm1^2 vn^2/2 a side, equal to vn at the input).
// Bias pin: a conductance from vdd, as the OTA's diode-connected input mirror loads the bias cell.
// Supply: the OTA's quiescent current idd from vdd to vss.

`include "disciplines.vams"
`include "constants.vams"

module olf_ota(inp, inn, outp, outn, vocm, ibias, vdd, vss);
    inout inp, inn, outp, outn, vocm, ibias, vdd, vss;
    electrical inp, inn, outp, outn, vocm, ibias, vdd, vss;
    electrical n1p, n1n, zp, zn, n2p, n2n, ncm;

    // stage 1 (a side)
    parameter real gm1   = 1e-3  from (0:inf);   // S, input pair's transconductance
    parameter real r1    = 1e6   from (0:inf);   // ohm, node 1 to vss
    parameter real c1    = 1e-12 from (0:inf);   // F, node 1 to vss
    parameter real i1max = 1e-4  from (0:inf);   // A, the pair's current swing limit (one device's current)
    // Miller compensation (a side)
    parameter real cc    = 5e-12 from (0:inf);   // F
    parameter real rz    = 1.0   from (0:inf);   // ohm, in series with cc
    // stage 2 (a side)
    parameter real tau3  = 1e-10 from (0:inf);   // s, the non-dominant poles' excess phase, one pole at stage 2's input
    parameter real gm2   = 5e-3  from (0:inf);   // S
    parameter real r2    = 5e4   from (0:inf);   // ohm, the output resistance (small signal)
    parameter real cl    = 1e-12 from [0:inf);   // F, output to vss
    parameter real isnk  = 5e-4  from (0:inf);   // A, most current the output sinks
    parameter real isrc  = 2e-3  from (0:inf);   // A, most current the output sources
    parameter real vkn   = 0.1   from (0:inf);   // V, the sink device's triode: its current falls as tanh(vout/vkn)
    parameter real vkp   = 0.1   from (0:inf);   // V, the source device's triode: tanh((vdd - vout)/vkp)
    parameter real kv    = 0.0   from [0:2];     // the source device's knee against its current: vkp (ip/isnk)^kv
    parameter real lamp  = 0.0   from [0:inf);   // 1/V, the source device's output conductance over its current
    parameter real lamn  = 0.0   from [0:inf);   // 1/V, the sink device's output conductance over its current
    parameter real vcmo  = 0.0;                  // V, the output common mode at rest less vocm (the CMFB's offset)
    // input, output common mode, bias pin, supply
    parameter real cin   = 1e-12 from [0:inf);   // F, each input to vss
    parameter real gcm   = 5e-3  from [0:inf);   // S, output common-mode correction in stage 2's drive
    parameter real tauc  = 1e-12 from (0:inf);   // s, the common-mode correction's pole
    parameter real gbias = 1e-5  from [0:inf);   // S, bias pin to vdd
    parameter real idd   = 1e-3  from [0:inf);   // A, quiescent supply current
    // noise
    parameter real vn    = 5e-9  from [0:inf);   // V/rtHz, differential input-referred white noise
    parameter real fc    = 1e4   from [0:inf);   // Hz, flicker corner

    real x, i1, yp, yn, ip8, in8, iop, ion, ecm, sn, vq, grest, vkpp, vkpn;

    // the output stage's limit: slope 1 at 0, saturating at isnk (positive, pulling down) or isrc
    analog function real olim;
        input y, lsnk, lsrc;
        real y, lsnk, lsrc;
        begin
            if (y >= 0.0)
                olim = lsnk * tanh(y / lsnk);
            else
                olim = lsrc * tanh(y / lsrc);
        end
    endfunction

    analog begin
        // stage 1: the differential pair's current, into n1p and out of n1n
        x  = gm1 * V(inp, inn) / 2.0;
        i1 = i1max * tanh(x / i1max);
        I(n1p, vss) <+ i1;
        I(n1n, vss) <+ -i1;
        I(n1p, vss) <+ V(n1p, vss) / r1 + c1 * ddt(V(n1p, vss));
        I(n1n, vss) <+ V(n1n, vss) / r1 + c1 * ddt(V(n1n, vss));
        // white and flicker noise of the input pair, referred to n1
        sn = gm1 * gm1 * vn * vn / 2.0;
        I(n1p, vss) <+ white_noise(sn, "white") + flicker_noise(sn * fc, 1.0, "flicker");
        I(n1n, vss) <+ white_noise(sn, "white") + flicker_noise(sn * fc, 1.0, "flicker");
        // Miller compensation: rz then cc, from n1 to the output
        I(n1p, zp) <+ V(n1p, zp) / rz;
        I(n1n, zn) <+ V(n1n, zn) / rz;
        I(zp, outp) <+ cc * ddt(V(zp, outp));
        I(zn, outn) <+ cc * ddt(V(zn, outn));
        // the excess phase: stage 2 sees node 1 through one pole, 1/(2 pi tau3)
        I(n2p, vss) <+ V(n2p, n1p) + tau3 * ddt(V(n2p, vss));
        I(n2n, vss) <+ V(n2n, n1n) + tau3 * ddt(V(n2n, vss));
        // the outputs' rest level, and the output conductance that neither device carries
        vq = V(vocm, vss) + vcmo;
        grest = 1.0 / r2 - (lamn + lamp) * isnk;
        // output common-mode error, through its pole, corrected through each side's stage-2 drive
        ecm = (V(outp, vss) + V(outn, vss)) / 2.0 - vq;
        I(ncm, vss) <+ V(ncm, vss) - ecm + tauc * ddt(V(ncm, vss));
        // stage 2: the drive that pulls each output down, with its current limit
        yp = gm2 * V(n2p, vss) + gcm * V(ncm, vss);
        yn = gm2 * V(n2n, vss) + gcm * V(ncm, vss);
        // the class-A output: the source device carries isnk less the drive's pull-down (0 to
        // isnk + isrc), the sink device isnk; each loses its current in triode near its rail, and
        // each one's output conductance scales with its current
        ip8 = isnk - olim(yp, isnk, isrc);
        in8 = isnk - olim(yn, isnk, isrc);
        vkpp = vkp * pow(max(ip8, 1e-3 * isnk) / isnk, kv);
        vkpn = vkp * pow(max(in8, 1e-3 * isnk) / isnk, kv);
        iop = isnk * tanh(V(outp, vss) / vkn) * (1.0 + lamn * (V(outp, vss) - vq))
              - ip8 * tanh(V(vdd, outp) / vkpp) * (1.0 + lamp * (vq - V(outp, vss)));
        ion = isnk * tanh(V(outn, vss) / vkn) * (1.0 + lamn * (V(outn, vss) - vq))
              - in8 * tanh(V(vdd, outn) / vkpn) * (1.0 + lamp * (vq - V(outn, vss)));
        I(outp, vss) <+ iop;
        I(outn, vss) <+ ion;
        // the rest of the output conductance, linear about the rest level
        I(outp, vss) <+ grest * (V(outp, vss) - vq);
        I(outn, vss) <+ grest * (V(outn, vss) - vq);
        I(outp, vss) <+ cl * ddt(V(outp, vss));
        I(outn, vss) <+ cl * ddt(V(outn, vss));
        // inputs, bias pin, supply
        I(inp, vss) <+ cin * ddt(V(inp, vss));
        I(inn, vss) <+ cin * ddt(V(inn, vss));
        I(vdd, ibias) <+ gbias * V(vdd, ibias);
        I(vdd, vss) <+ idd;
    end
endmodule
