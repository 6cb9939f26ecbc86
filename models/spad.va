// Bench SPAD of klaxon-quench: Mita I-V with a latched avalanche state.
//
// Ports: c (cathode), a (anode), ph (photon pin: a short voltage pulse, e.g.
// 1 V for 100 ps, triggers an avalanche).
//
// I-V (Mita 2011 form, as in the Delft thesis "On-chip SPAD array with IO
// designed for quantum sensing", appendix A.2):
//
//   I(c->a) = is_spad + s * Ibreak
//   Ibreak  = (vn / rbrk) * ln(1 + exp(vex_d / vn))
//   vex_d   = V(c,a) - vbd(T),  vbd(T) = vbd0 * (1 + tc_vbd * (T - 25 C))
//
// s is the avalanche state (0 = armed, 1 = avalanching), held on the internal
// node st, in continuous time only (OpenVAF miscompiles cross, timer,
// transition, idtmod and absdelay; there are no events and no static
// variables):
//
//   ds/dt = -4 s (s - 1/2)(s - 1) / tau_hold       bistable hold: 0 and 1 stable
//         + p_ph * p_live * (1 - s) / tau_set       photon sets, if sustainable
//         - p_dead * s / tau_rst                    avalanche dies below ilatch
//
//   p_ph   = sig((V(ph) - 0.5 V) / 20 mV)           photon pulse present
//   p_live = sig((Ibreak - ilatch) / (0.005 ilatch)) avalanche could sustain itself
//   p_dead = 1 - p_live
//
// with sig(x) = (1 + tanh(x)) / 2. The avalanche stops when Ibreak falls to
// ilatch: vex_d = vn * ln(exp(ilatch * rbrk / vn) - 1) = 0.185 V for the bench
// values. A photon below that excess does nothing. A photon pulse must stay
// above 0.5 V for at least 10 ps to take (5 ps does not; 100 ps is the norm). With nothing driving it the
// state sits exactly at 0 or 1 (the hold term is zero there), so it does not
// drift. At the operating point Newton starts from s = 0, which is a solution
// unless the bench holds ph high: a bench that wants the SPAD latched at t = 0
// holds ph at 1 V at t = 0 (e.g. PWL(0 1 100p 1 110p 0)).
//
// Capacitances: cj between c and a, ca from a to ground, cc from c to ground,
// all linear.

`include "constants.vams"
`include "disciplines.vams"

module spad(c, a, ph);
    inout c, a, ph;
    electrical c, a, ph;
    electrical st;                       // avalanche state s, in volts (0..1)

    parameter real vbd0 = 12.0 from (0:inf);        // breakdown at 25 C [V]
    parameter real tc_vbd = 8.455e-4;               // breakdown tempco [1/C]
    parameter real rbrk = 2000 from (0:inf);        // series resistance in breakdown [ohm]
    parameter real vn = 0.1 from (0:inf);           // I-V normalisation voltage [V]
    parameter real ilatch = 100e-6 from (0:inf);    // latch current [A]
    parameter real is_spad = 80e-12 from [0:inf);   // reverse (dark) current [A]
    parameter real cj = 150e-15 from [0:inf);       // cathode-anode junction [F]
    parameter real ca = 50e-15 from [0:inf);        // anode-substrate incl. wiring [F]
    parameter real cc = 300e-15 from [0:inf);       // cathode-substrate [F]
    parameter real tau_set = 10e-12 from (0:inf);   // photon set time constant [s]
    parameter real tau_rst = 10e-12 from (0:inf);   // quench-out time constant [s]
    parameter real tau_hold = 20e-12 from (0:inf);  // bistable hold time constant [s]

    // normalisation of the state node: a 1 fF capacitor, currents of ~0.1 mA
    localparam real cst = 1e-15;

    real tc, vbd, vex_d, x, sp, ibreak, s, p_ph, p_live, p_dead, rate;

    analog begin
        tc = $temperature - `P_CELSIUS0;
        vbd = vbd0 * (1.0 + tc_vbd * (tc - 25.0));
        vex_d = V(c, a) - vbd;

        // overflow-safe softplus ln(1 + exp(x))
        x = vex_d / vn;
        if (x > 0.0)
            sp = x + ln(1.0 + exp(-x));
        else
            sp = ln(1.0 + exp(x));
        ibreak = (vn / rbrk) * sp;

        s = V(st);
        p_ph = 0.5 * (1.0 + tanh((V(ph) - 0.5) / 0.02));
        p_live = 0.5 * (1.0 + tanh((ibreak - ilatch) / (0.005 * ilatch)));
        p_dead = 1.0 - p_live;

        rate = -4.0 * s * (s - 0.5) * (s - 1.0) / tau_hold
             + p_ph * p_live * (1.0 - s) / tau_set
             - p_dead * s / tau_rst;

        I(st) <+ cst * ddt(V(st));
        I(st) <+ -cst * rate;

        I(c, a) <+ is_spad + s * ibreak;
        I(c, a) <+ ddt(cj * V(c, a));
        I(a) <+ ddt(ca * V(a));
        I(c) <+ ddt(cc * V(c));
    end
endmodule
