// bench-eye: behavioural model of the bang-bang (Alexander) phase detector (cell bbpd), pins as in the
// layout and the symbol. Fitted by designs/bbpd/model.py to the R+C extracted netlist
// (designs/bbpd/views/bbpd_va.lib holds one parameter set per condition) and checked against it on the
// phase sweep through the link (benches/char.spice.j2) and on the latch bench's clock-to-Q.
//
// OpenVAF compiles compact models: no @(cross), transition(), absdelay or laplace_*. Every latch is a
// continuous-time state (an internal node, one ampere per volt, its voltage the latch's normalised
// differential output, -1..+1) whose derivative blends two laws with a smooth clock weight:
//   tracking:      d x / dt = (input - x) / ttrack          (the track pair steers the tail)
//   holding:       d x / dt = (tanh(greg x) - x) / thold     (the cross-coupled pair: x grows as
//                  exp(t / tau) near 0, tau = thold / (greg - 1), and settles at tanh(greg x) = x)
// The clock: V(CKP, CKN) squashed by tanh(V / vck) through two equal poles tck (the clock buffer's
// and the clock pairs' delay), then w = (1 + tanh(c / wck)) / 2, a steep blend (1: CK high).
// The input: the preamplifier and the sampling latch's track pair, tanh(ain (V(DINP, DINN) - vth))
// through one pole tpa; vth = voff - hyst / 2 * q, q the data flip-flop's output (the kick-back
// hysteresis: after a 0 the threshold is voff + hyst / 2). Flip-flops: master tracks while its clock
// phase is high, slave tracks tanh(gtrk master) on the other phase. Data FF on the rising edge
// (master tracks while CK low), edge FF on the falling edge, retiming FF (input: the data FF) on the
// falling edge. XOR of normalised levels: -tanh(gx a) tanh(gx b) (UP = Q3 xor Q2, DN = Q1 xor Q2).
// Outputs: each leg VDD - swing (1 -+ y) / 2 through rout, with cout beside the bench's load; inputs
// cin to VSS on each data pin; a constant supply current idd.
`include "constants.vams"
`include "disciplines.vams"

module bbpd_va(VDD, VSS, DINP, DINN, CKP, CKN, UPP, UPN, DNP, DNN, DOUTP, DOUTN);
    inout VDD, VSS, DINP, DINN, CKP, CKN, UPP, UPN, DNP, DNN, DOUTP, DOUTN;
    electrical VDD, VSS, DINP, DINN, CKP, CKN, UPP, UPN, DNP, DNN, DOUTP, DOUTN;
    electrical c1, c2, pa, xd, sd, xe, se, xr, sr;

    parameter real voff = 0;                      // input offset (V): the mean of the two thresholds
    parameter real hyst = 0;                      // threshold after a 0 less after a 1 (V)
    parameter real ain = 10 from (0:inf);         // input gain to the latch's normalised level (1/V)
    parameter real tpa = 30e-12 from (0:inf);     // input pole: preamplifier and track pair (s)
    parameter real vck = 0.1 from (0:inf);        // clock: V(CKP, CKN) squashed by tanh(V / vck)
    parameter real tck = 20e-12 from (0:inf);     // clock delay: each of two poles (s)
    parameter real wck = 0.15 from (0:inf);       // clock blend's width (normalised clock)
    parameter real ttrack = 15e-12 from (0:inf);  // tracking time constant of every latch (s)
    parameter real greg = 3 from (1:inf);         // holding: loop gain of the cross-coupled pair
    parameter real thold = 30e-12 from (0:inf);   // holding: time constant (s); tau = thold / (greg - 1)
    parameter real gtrk = 2 from (0:inf);         // slave and retiming latches' gain on a latch's level
    parameter real gx = 3 from (0:inf);           // XOR's gain on its inputs' levels
    parameter real swing = 0.38 from (0:inf);     // each output leg's swing (V)
    parameter real rout = 1100 from (0:inf);      // output resistance of each leg (ohm)
    parameter real cout = 0 from [0:inf);         // output capacitance of each leg (F), beside the load
    parameter real cin = 0 from [0:inf);          // each data input to VSS (F)
    parameter real idd = 3e-3 from [0:inf);       // supply current (A)
    parameter real tn = 1e-12 from (0:inf);       // time unit of the state equations (scaling only)

    real w, wb, q, up, dn;

    analog begin
        // clock through the buffer: two poles, then the blend
        I(c1) <+ V(c1) - tanh(V(CKP, CKN) / vck) + tck * ddt(V(c1));
        I(c2) <+ V(c2) - V(c1) + tck * ddt(V(c2));
        w = 0.5 * (1 + tanh(V(c2) / wck));
        wb = 1 - w;
        // the input, its threshold moved by the last decision
        q = V(sd);
        I(pa) <+ V(pa) - tanh(ain * (V(DINP, DINN) - voff + 0.5 * hyst * q)) + tpa * ddt(V(pa));
        // data flip-flop (rising edge): master tracks while CK is low, slave while CK is high
        I(xd) <+ tn * ddt(V(xd)) - tn * (wb * (V(pa) - V(xd)) / ttrack + w * (tanh(greg * V(xd)) - V(xd)) / thold);
        I(sd) <+ tn * ddt(V(sd)) - tn * (w * (tanh(gtrk * V(xd)) - V(sd)) / ttrack + wb * (tanh(greg * V(sd)) - V(sd)) / thold);
        // edge flip-flop (falling edge)
        I(xe) <+ tn * ddt(V(xe)) - tn * (w * (V(pa) - V(xe)) / ttrack + wb * (tanh(greg * V(xe)) - V(xe)) / thold);
        I(se) <+ tn * ddt(V(se)) - tn * (wb * (tanh(gtrk * V(xe)) - V(se)) / ttrack + w * (tanh(greg * V(se)) - V(se)) / thold);
        // retiming flip-flop: the data flip-flop's output on the falling edge
        I(xr) <+ tn * ddt(V(xr)) - tn * (w * (tanh(gtrk * V(sd)) - V(xr)) / ttrack + wb * (tanh(greg * V(xr)) - V(xr)) / thold);
        I(sr) <+ tn * ddt(V(sr)) - tn * (wb * (tanh(gtrk * V(xr)) - V(sr)) / ttrack + w * (tanh(greg * V(sr)) - V(sr)) / thold);
        // the XORs
        up = -tanh(gx * V(sr)) * tanh(gx * V(se));
        dn = -tanh(gx * V(sd)) * tanh(gx * V(se));
        // CML outputs
        I(UPP) <+ (V(UPP) - V(VDD) + 0.5 * swing * (1 - up)) / rout + cout * ddt(V(UPP));
        I(UPN) <+ (V(UPN) - V(VDD) + 0.5 * swing * (1 + up)) / rout + cout * ddt(V(UPN));
        I(DNP) <+ (V(DNP) - V(VDD) + 0.5 * swing * (1 - dn)) / rout + cout * ddt(V(DNP));
        I(DNN) <+ (V(DNN) - V(VDD) + 0.5 * swing * (1 + dn)) / rout + cout * ddt(V(DNN));
        I(DOUTP) <+ (V(DOUTP) - V(VDD) + 0.5 * swing * (1 - q)) / rout + cout * ddt(V(DOUTP));
        I(DOUTN) <+ (V(DOUTN) - V(VDD) + 0.5 * swing * (1 + q)) / rout + cout * ddt(V(DOUTN));
        // inputs and supply
        I(DINP, VSS) <+ cin * ddt(V(DINP, VSS));
        I(DINN, VSS) <+ cin * ddt(V(DINN, VSS));
        I(VDD, VSS) <+ idd;
    end
endmodule
