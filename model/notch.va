// notch_model: the daymark-notch biquad as its equations (architecture.md, "The circuit's equations"), for
// OpenVAF, continuous time only (no cross, timer, transition, idtmod or absdelay: known-traps.md, "ngspice").
//
//   C1 d(n1 - vcm)/dt       = i1 - go1 (n1 - vcm)
//   C2 d(y - vin)/dt + Cp d(y - vcm)/dt = i2 + i3 - (go2 + go3) (y - vcm)
//   i1 = Gm1 VL1 tanh((vin - y - Vos1) / VL1)          g1: feedback and feedforward at once
//   i2 = Gm2 VL2 tanh((n1 - vcm - Vos2) / VL2)
//   i3 = Gm3 VL3 tanh((vcm - y - Vos3) / VL3)           normal mode: damping
//      = Gm3t VL3t tanh((y - vcm - Vos3t) / VL3t)       test mode: g3's inputs swapped (tmsw), at its test-mode Gm
//   out: a follower of y with the buffer's offset and its dominant pole
//
// Each OTA is a tanh-limited transconductor: VL = 2 n U_T is its tail current over its Gm, so the output
// current runs out at +-I_tail. Gm, VL, go and Vos of each OTA, the capacitances and the buffer's figures are
// instance parameters, taken by the model benches (notch/model.py) from block runs at the same corner and
// code; nothing here is a circuit figure.

`include "disciplines.vams"
`include "constants.vams"

module notch_model(vin, vcm, tm, out);
    inout vin, vcm, tm, out;
    electrical vin, vcm, tm, out;
    electrical n1, y, b;

    // g1, g2 (cell ota) and g3 (cell ota_d) in normal mode, g3 in test mode
    (* type="instance" *) parameter real gm1 = 9e-9 from (0:inf);      // S, small-signal Gm at the tanh's centre
    (* type="instance" *) parameter real vl1 = 0.065 from (0:inf);     // V, I_tail / Gm = 2 n U_T
    (* type="instance" *) parameter real go1 = 1e-12 from [0:inf);     // S, output conductance, at n1
    (* type="instance" *) parameter real vos1 = 0;                     // V, input-referred offset
    (* type="instance" *) parameter real gm2 = 9e-9 from (0:inf);
    (* type="instance" *) parameter real vl2 = 0.065 from (0:inf);
    (* type="instance" *) parameter real go2 = 1e-12 from [0:inf);     // at y
    (* type="instance" *) parameter real vos2 = 0;
    (* type="instance" *) parameter real gm3 = 4e-9 from (0:inf);
    (* type="instance" *) parameter real vl3 = 0.065 from (0:inf);
    (* type="instance" *) parameter real go3 = 1e-12 from [0:inf);     // at y
    (* type="instance" *) parameter real vos3 = 0;
    (* type="instance" *) parameter real gm3t = 0.5e-9 from (0:inf);   // test mode: 1/8 of g3's bias
    (* type="instance" *) parameter real vl3t = 0.065 from (0:inf);
    (* type="instance" *) parameter real go3t = 1e-13 from [0:inf);
    (* type="instance" *) parameter real vos3t = 0;
    // capacitors: C1 from n1 to vcm, C2 from y to vin, the parasitics at y and n1 to vcm (AC ground)
    (* type="instance" *) parameter real c1 = 36e-12 from (0:inf);
    (* type="instance" *) parameter real c2 = 16e-12 from (0:inf);
    (* type="instance" *) parameter real cpy = 0 from [0:inf);
    (* type="instance" *) parameter real cpn1 = 0 from [0:inf);
    // the buffer: out follows y + vosb through one pole at fb
    (* type="instance" *) parameter real vosb = 0;
    (* type="instance" *) parameter real fb = 1e4 from (0:inf);        // Hz, closed-loop -3 dB frequency into the ADC's 2 pF
    // the test-mode pin: high above vtm; a 10 mV wide blend keeps the model continuous
    (* type="instance" *) parameter real vtm = 0.6;

    real i1, i2, i3, w;

    analog begin
        i1 = gm1 * vl1 * tanh((V(vin) - V(y) - vos1) / vl1);
        i2 = gm2 * vl2 * tanh((V(n1) - V(vcm) - vos2) / vl2);
        w = 0.5 * (1 + tanh((V(tm) - vtm) / 0.01));
        i3 = (1 - w) * gm3 * vl3 * tanh((V(vcm) - V(y) - vos3) / vl3)
             + w * gm3t * vl3t * tanh((V(y) - V(vcm) - vos3t) / vl3t);

        // n1: C1 and g1's output conductance against g1's current
        I(n1, vcm) <+ c1 * ddt(V(n1, vcm)) + go1 * V(n1, vcm) - i1;
        // y: C2 to vin, the parasitic to vcm, g2's and g3's output conductances against their currents
        I(y, vin) <+ c2 * ddt(V(y, vin));
        I(y, vcm) <+ cpy * ddt(V(y, vcm)) + (go2 + (1 - w) * go3 + w * go3t) * V(y, vcm) - i2 - i3;
        I(n1, vcm) <+ cpn1 * ddt(V(n1, vcm));

        // the buffer: b settles to y + vosb with a time constant of 1 / (2 pi fb); out is b, stiff
        I(b) <+ (V(b) - V(y) - vosb) + ddt(V(b)) / (2 * `M_PI * fb);
        V(out) <+ V(b);
    end
endmodule
