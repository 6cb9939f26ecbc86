// holdoff: digital hold-off of the klaxon-quench SPAD channel.
//
// Times the dead time with the 500 MHz bench clock and drives the recharge
// pulse (rch), the recharge switch's first clock (mr) and the row output (dead).
// Synthesisable for sky130_fd_sc_hd (Yosys read_slang); simulable by Icarus with
// the kit's cell models (-DFUNCTIONAL).
//
// Clocking (design review R1): only u_cg_main (a dlclkp_4) sees the free clock
// `clk`. Its enable is s2 | ~armed_q | sense | ~rst_n, one kit nand3 of the two
// timed flops (s2n = ~s2, armed_q) and of the asynchronous pair (sense, rst_n
// through one nor2b), and its latch is the first synchroniser stage. Its
// output gclk_g feeds:
//   - u_cg_step (sclk): the step clock of the hold-off state and the step
//     counter: every gated edge in the fine range and outside a hold-off,
//     every 8th edge (a step edge) in a coarse hold-off;
//   - u_gclk_buf (gclk): s1 and mr, which see every gated edge; a kit clock
//     delay buffer whose delay is near u_cg_step's, so gclk and sclk arrive
//     together;
//   - s2n, armed_q, hm, hmn and uwn, straight on gclk_g: s2n, armed_q and
//     the force-off mask hm/hmn feed u_cg_main's enable, which they so reach
//     ~0.4 ns sooner; uwn chooses the counter's next load, and so reaches
//     the counter ~0.45 ns sooner;
//   - u_cg_pre (pclk): the coarse prescaler, only in a coarse hold-off;
//   - u_cg_rst (rclk): the reset synchroniser, only until a reset's release
//     has passed it;
//   - u_cg_off (oclk): the force-off flops, only while a change of `off`
//     passes, and in reset.
// Armed and idle, or held off and idle, gclk_g stands still and only
// u_cg_main's latch toggles. In a fine hold-off 18 flops see every gated
// edge (11 on sclk, 2 on gclk, 5 on gclk_g) and one more clock gate's clock
// pin (u_cg_off); the prescaler's 4, the reset synchroniser's 2 and the
// force-off's 6 on oclk see none.
// The enable holds u_cg_main open from sense to E0 (sense, then s2), from E0
// to the edge after it (s2: at dly = 0 the recharge starts at E0 and sense
// may fall before the next edge) and until a gated clock after the hold-off
// (~armed_q); and, for the force-off, from a change of `off` until the
// mask hm has followed it (see "Force-off" below).
// Timing at ss_n40C_1v60 (attempts 4 and 6, docs/failures.md): each flop's
// next state is at most two cells from a loaded flop, or three from a light
// one, so that clock-to-Q (0.72 to 1.0 ns), the cells and the setup (0.11 to
// 0.32 ns) fit in the 2.0 ns cycle:
//   - the gate's loop is u_cg_main's delay + a flop's clock-to-Q + the nand3
//     + the dlclkp_4's GATE setup (0.37 ns, against 0.59 on an sdlclkp_4);
//   - the counter's two choices are made by two selects, each from one cell:
//     which load (the delay or the width code) by uwn, a flop on gclk_g
//     whose value is set at least one edge before it is used, and load or
//     count by ld = nand2(busy_c, hitn); the borrow into bits 3 and 4 is
//     the registered flag z3n (c[2:0] == 0), and the terminal count is 0,
//     one nor3 from z3n, since the counter is loaded with the code less 2;
//   - the hold-off state is two copies of one next state: busy (the state,
//     read by the row, by the flops on gclk_g and by s1) and busy_c (read by
//     the step logic: rch, pen, mr, start and ld), so that neither drives
//     more than about six pins; busy_c has no reset and follows busy from
//     the next step edge;
//   - rch's and mr's next states are instantiated kit cells (k_*, which the
//     flow may size); the codes' own arithmetic is false-path logic;
//   - flops without an asynchronous reset (dfxtp) wherever a synchronous
//     clear serves: the gated clocks run in reset (rst_n opens u_cg_main,
//     armed_q is cleared asynchronously and holds it open until the release
//     has passed, pen is cleared so that sclk runs).
//
// Timing (R2): E0 = the edge at which s2 captures 1 (sense to E0 in (T, 2T]
// plus the gate's setup). The step edges after E0 count 1, 2, ... (every
// gated edge in the fine range, every 8th in the coarse range), and no cycle
// is lost after E0:
//   rch rises at step dly after E0; at dly = 0 at E0 itself (from the rch
//   flop, which takes `start & dz` at E0), so the shortest dead time is one
//   step shorter than with dly = 1; rch falls max(wid,1) steps after it rises;
//   mr is high for the first gated clock of rch, from its own flop;
//   dead = busy | (sense & armed_q) | reset_active (R4).
// The step counter c counts the phase down: at a load (every step edge
// outside a hold-off, so E0 loads the first phase; and the step that ends
// the delay phase) it takes the phase's code less 2, and it decrements at
// each other step. The registered look-ahead `hit` (stored inverted, hitn: 1
// when the coming step completes the phase) is set at a load when the code
// is 0 or 1, and at the step where the count stands at 0 (a code of 4,
// loaded as 2, sets hit at its 3rd step and ends at its 4th). busy, rch and pen
// change only on step edges, so they sit on sclk with the counter and act on
// `hit` alone; only u_cg_step's enable stp (the coming gated edge is a step
// edge: 1 unless the prescaler is running and not about to wrap) looks at the
// prescaler. While busy is high the synchroniser is cleared by busy itself (a
// flop), so a stale sense is never a new event; a sense still high when the
// hold-off ends is synchronised again and is a new event (R3, R4). (Before
// attempt 6 rch cleared it; busy is high over the same end edge, so events
// are timed as before.)
//
// Codes (R7): quasi-static, with a safe state machine. At E0 the counter
// loads dly less 2 (or wid less 2 when dly = 0), the rch flop takes dly = 0
// and pen takes coarse; wid is loaded again when rch rises. A change during a
// dead time so acts by the next event (a width change may act in the current
// one). The choice of the first load (uwn, with dly = 0 in it) is registered
// one gated edge before E0: a dly change between 0 and another value in the
// clock before E0 tears, as any change at E0 may. A torn sample gives a
// count from 0 to 31 with any hit, which ends its phase within 32 steps (the
// counter wraps, never stalls), or a range that pen holds for the whole
// event; so no dead time exceeds (32 + 32) steps plus latency. rch and pen
// are cleared whenever busy_c is low, so every state decodes back to IDLE
// within one edge or one event (tb/holdoff_tb.sv deposits random states; one
// that only an upset of armed_q reaches, armed_q set during a hold-off,
// closes the gate until the next input: docs/failures.md).
//
// Reset (R5): rst_n asserts asynchronously; its release is synchronised by two
// flops (rsync1, rsync2, on rclk). In reset dead = 1 at once (reset_active);
// rch, mr, pen and armed_q clear at once (asynchronous clear through a kit
// buffer, arst_n: armed_q = 0 keeps u_cg_main open even with the clock
// stopped); busy, s1 and s2n clear synchronously at the first gated edge
// from rsync2 itself (u_cg_main is open in reset; pen = 0 keeps sclk
// running), and busy_c, hitn and the counter follow at the next; the
// prescaler clears on rst_n. Inside the logic reset also acts as `off`: the
// force-off's first flop o1 is held set while rsync2 is low (o1 <= off |
// ~arst_n, arst_n being rsync2 through its buffer: rsync2's own fan-out is on
// the cycle's worst path at the flow's slow corner, +0.004 ns when o1 read
// it, +0.056 ns through the buffer), so the force-off state (hqn) is held and
// the mask hmc keeps sense out of s1 and the row; the port `hold` alone
// follows `off` (o1h), so that reset leaves MQ to the quench loop and the
// keeper on. A release with `off` low then runs the `off` fall's recharge: mr
// for one clock at the release's fifth gated edge, the row low; mr resets the
// sense trigger and MR the anode, so the channel is armed with no hold-off
// and no row pulse of its own, whatever the anode did in reset (an avalanche
// in reset is quenched and held until then, and lost). Before, the quench
// loop, which comes up set at power-up, was never cleared in reset, and its
// high sense at the release ran a hold-off and a row pulse with no avalanche
// (docs/failures.md). With `off` high at the release the channel stays held.

// 10 ps precision: under d_cosim, Icarus's tick is the simulation's precision,
// and ngspice may cut back a time step (by up to ~9 ps seen) after Icarus has
// advanced; a tick longer than that cut keeps the two in step.
`timescale 1ns / 10ps
`default_nettype none

module holdoff (
    input  wire       clk,     // free 500 MHz bench clock: u_cg_main only
    input  wire       rst_n,   // asynchronous, active low
    input  wire       sense,   // asynchronous, from the Schmitt trigger
    input  wire [4:0] dly,     // delay code, quasi-static, asynchronous
    input  wire [4:0] wid,     // width code, quasi-static, asynchronous
    input  wire       coarse,  // step = 8 clocks when 1, 1 clock when 0
    input  wire       off,     // force-off: asynchronous; while high no new event starts
    output logic      rch,     // recharge pulse: MQ held off
    output logic      mr,      // first clock of rch: recharge switch on
    output wire       dead,    // row output
    output logic      hold     // to the core: MQ held on (SPAD off), the keeper off
);

    // ------------------------------------------------------------------
    // Clock gate on the free clock (the only cell that sees clk)
    // ------------------------------------------------------------------
    logic rsync1, rsync2;        // reset release synchroniser
    logic armed_q;               // 0 from E0 until one gated clock after busy falls
    logic s1, s2n, busy;         // event synchroniser (s2n = ~s2), hold-off running
    (* keep *) logic busy_c;     // busy's copy for the step logic (rch, pen, mr, start, ld)
    wire  reset_active = ~rst_n | ~rsync2;
    wire  gclk_g, gclk;

    // The main gate's enable, s2 | ~armed_q | (~hm & (sense | off)) |
    // (hm & ~off), as one kit nand4 into a dlclkp_4's GATE: the timed inputs
    // are four flops on gclk_g (s2n, armed_q, hm, hmn), the first two
    // straight into the nand4, the mask's two through one cell each; the
    // asynchronous ones (sense, off) come through those two cells (false
    // paths). At ss_n40C_1v60 the dlclkp_4's GATE setup is 0.37 ns (enable
    // falling) against the sdlclkp_4's 0.59 (its SCE OR sits inside the
    // cell). (Before the force-off: s2 | ~armed_q | sense | ~rst_n, a nand3
    // with sense and rst_n through one nor2b.)
    // Force-off (the channel's architecture, section "Force-off input
    // `off` (stage 5)"): hm, the held-off mask, chooses the asynchronous
    // term: not held, sense | off (an avalanche or `off` rising opens the
    // gate, also both at once); held, ~off (only `off` falling opens it, and
    // it stays open until hm clears, after the off-recharge's mr). So held
    // off the gate is shut although sense is high, and `off` reaches the
    // gate only as a change, never as a level. The choice is two nand2s into
    // the gate's nand4, each from its own flop on gclk_g (hm and hmn, one
    // cell each), so that the mask is a timed input one nand2 from the nand4
    // (design review V1). Tried first: sense ^ off as the whole term (shut
    // with an avalanche and `off` rising together: the row stuck high while
    // held); hm through a mux2i's select (0.48 ns at ss_n40C_1v60: -0.34 ns);
    // a dfxbp's Q and Q_N (-0.02 to -0.11 ns): docs/failures.md.
    wire hm, hmn;                // held-off mask and its complement, on gclk_g
    logic o1;                    // `off` sampled once, on oclk; held set in reset
    logic o1h;                   // `off` alone sampled on oclk, for the port hold
    logic bz;                    // ~armed_q sampled on oclk: a hold-off under way or just ended
    (* keep *) logic hqn;        // ~hold read inside (the port's flop drives the core), and low in reset too
    logic hmc;                   // the mask on oclk: s1's and the row's; hm follows it one gated edge later
    wire  hm_d;                  // hmc's next state
    // The avalanche's way in is one o21ai before the nand4, as it was one
    // nor2b before the nand3 (an or3b there took 0.98 ns at ss_n40C_1v60 and
    // lengthened the shortest dead time at tt from 7.6 to 8.04 ns). Reset
    // opens the gate through armed_q, which rst_n clears at once (through
    // rsync2 and arst_n), so rst_n needs no term of its own here.
    wire q_nh, q_h, gate_en;
    sky130_fd_sc_hd__o21ai_1  u_q_nh   (.A1 (sense), .A2 (off), .B1 (hmn), .Y (q_nh));
    sky130_fd_sc_hd__nand2b_1 u_q_h    (.A_N (off), .B (hm), .Y (q_h));
    sky130_fd_sc_hd__nand4_2 u_gate_en (.A (s2n), .B (armed_q), .C (q_nh), .D (q_h), .Y (gate_en));

    sky130_fd_sc_hd__dlclkp_4 u_cg_main (
        .GATE (gate_en),
        .CLK  (clk),
        .GCLK (gclk_g)
    );

    // gclk (s1, mr): a kit clock delay buffer, so that gclk arrives with sclk
    // (u_cg_step's output): mr's flop takes the step logic of sclk's flops.
    sky130_fd_sc_hd__clkdlybuf4s15_1 u_gclk_buf (.A (gclk_g), .X (gclk));

    // ------------------------------------------------------------------
    // Reset: asynchronous assert, release synchronised on a clock that runs
    // only while rsync2 is low (in reset, and until the release has passed),
    // so that these two flops see no clock in a hold-off.
    // ------------------------------------------------------------------
    wire rclk;

    sky130_fd_sc_hd__dlclkp_1 u_cg_rst (
        .GATE (~rsync2),
        .CLK  (gclk_g),
        .GCLK (rclk)
    );

    always_ff @(posedge rclk or negedge rst_n) begin
        if (!rst_n) begin
            rsync1 <= 1'b0;
            rsync2 <= 1'b0;
        end else begin
            rsync1 <= 1'b1;
            rsync2 <= rsync1;
        end
    end

    // arst_n: rsync2 through a kit buffer. It clears four flops
    // asynchronously (armed_q, which holds u_cg_main open through reset even
    // with the clock stopped; pen, so that the step clock runs in reset; rch
    // and mr, off at once), and holds o1 set through its data input. busy,
    // s1 and s2n, which see gated edges all through reset (the gate is
    // open), take rsync2 itself as their synchronous clear: through the
    // buffer it came 0.6 ns later (attempt 6).
    wire arst_n;
    sky130_fd_sc_hd__buf_4 u_rst_buf (.A (rsync2), .X (arst_n));

    // ------------------------------------------------------------------
    // Event synchroniser: two flops, held clear while busy is high
    // ------------------------------------------------------------------
    // s2n (s2 inverted, for the gate's nand3) sits on gclk_g with armed_q:
    // it also holds u_cg_main open from E0 until armed_q falls a gated clock
    // later, since at dly = 0 the recharge starts at E0 and sense may fall
    // before that edge.
    always_ff @(posedge gclk)
        s1 <= sense & ~busy & ~hmc & rsync2;

    always_ff @(posedge gclk_g)
        s2n <= ~(s1 & ~busy & rsync2);

    // The cycle before E0: s2 is about to capture 1 and no hold-off runs.
    wire start = s1 & s2n & ~busy_c;

    // ------------------------------------------------------------------
    // Coarse prescaler: 3 bits and the look-ahead p7 (pre is about to wrap,
    // so the coming gated edge is a step edge) on their own gate, clocked
    // only in a coarse hold-off (pen). pre is 0 at every E0: reset clears it,
    // and a coarse hold-off lasts a whole number of steps after E0 (it ends on
    // a step edge, where pre wraps to 0). Its reset is rst_n itself: pclk is
    // stopped whenever rst_n is released (pen is held clear until two gated
    // edges later), so the release needs no synchroniser.
    // ------------------------------------------------------------------
    logic       pen;                           // this hold-off is coarse
    logic [2:0] pre;
    logic       p7;
    wire        pclk;

    sky130_fd_sc_hd__dlclkp_1 u_cg_pre (
        .GATE (pen),
        .CLK  (gclk_g),
        .GCLK (pclk)
    );

    always_ff @(posedge pclk or negedge rst_n) begin
        if (!rst_n) begin
            pre <= 3'd0;
            p7  <= 1'b0;
        end else begin
            pre <= pre + 3'd1;
            p7  <= (pre == 3'd6);
        end
    end

    // ------------------------------------------------------------------
    // Step clock: stp = ~pen | p7, one kit cell from two flops into the
    // gate's enable.
    // ------------------------------------------------------------------
    wire stp, sclk;

    sky130_fd_sc_hd__nand2b_1 u_stp (.A_N (p7), .B (pen), .Y (stp));

    sky130_fd_sc_hd__dlclkp_4 u_cg_step (
        .GATE (stp),
        .CLK  (gclk_g),
        .GCLK (sclk)
    );

    // ------------------------------------------------------------------
    // Step counter: counts the phase down, one count a step (see the header).
    // Loaded with the phase's code less 2, so that the terminal count is 0
    // (z3 & ~c[3] & ~c[4], one nor3); a code of 0 or 1 ends its phase from
    // hit alone, so its count is not used. No reset needed: reset holds busy
    // low and sclk running, so the counter loads at every gated edge.
    // ------------------------------------------------------------------
    logic [4:0] c;
    logic       hitn;        // ~hit: hit = the coming step completes the phase
    logic       z3n;         // ~(c[2:0] == 0): the registered borrow into c[3]
    logic       uwn;         // on gclk_g: 0 when the next load is the width code
    wire        hit  = ~hitn;
    wire        dz   = (dly == 5'd0);
    wire        done = hit & rch;                 // the coming step ends the hold-off
    // The codes' own logic (false paths): each load, its "ends at once" flag
    // and its low bits' zero flag.
    wire  [4:0] d2   = dly - 5'd2;
    wire  [4:0] w2   = wid - 5'd2;
    wire        d1n  = (dly > 5'd1), w1n = (wid > 5'd1);
    wire        d2zn = (dly[2:0] != 3'd2), w2zn = (wid[2:0] != 3'd2);

    // uw (the next load is the width code) is busy | s1 | dz one gated edge
    // late: 0 before E0 (E0's load is dly, unless dly = 0), 1 from E0 until
    // the edge after the hold-off's end, which comes before the next E0. The
    // load's choice thus has a select launched ~0.45 ns before sclk's flops.
    wire uwn_d;
    sky130_fd_sc_hd__nor3_1 k_uw (.A(busy), .B(s1), .C(dz), .Y(uwn_d));
    always_ff @(posedge gclk_g)
        uwn <= uwn_d;

    // The load, inverted (l2n = ~(code - 2)), and its two flags: uwn chooses.
    wire [4:0] l2n;
    wire       lh, lz3;
    sky130_fd_sc_hd__mux2i_1 k_l0 (.A0(w2[0]), .A1(d2[0]), .S(uwn), .Y(l2n[0]));
    sky130_fd_sc_hd__mux2i_1 k_l1 (.A0(w2[1]), .A1(d2[1]), .S(uwn), .Y(l2n[1]));
    sky130_fd_sc_hd__mux2i_1 k_l2 (.A0(w2[2]), .A1(d2[2]), .S(uwn), .Y(l2n[2]));
    sky130_fd_sc_hd__mux2i_1 k_l3 (.A0(w2[3]), .A1(d2[3]), .S(uwn), .Y(l2n[3]));
    sky130_fd_sc_hd__mux2i_1 k_l4 (.A0(w2[4]), .A1(d2[4]), .S(uwn), .Y(l2n[4]));
    sky130_fd_sc_hd__mux2i_1 k_lh (.A0(w1n), .A1(d1n), .S(uwn), .Y(lh));
    sky130_fd_sc_hd__mux2i_1 k_lz (.A0(w2zn), .A1(d2zn), .S(uwn), .Y(lz3));

    // ld = ~busy_c | hit: the coming step loads (outside a hold-off, or at
    // the end of a phase). One nand2 from two flops drives the seven choices.
    wire ld;
    sky130_fd_sc_hd__nand2_1 k_ld (.A(busy_c), .B(hitn), .Y(ld));

    // The decrement, inverted (dm1n = ~(c - 1)): the borrow into c[2] from
    // c[1:0], into c[3] and c[4] from the registered z3n; eq0 = (c == 0),
    // eqc1 = (c[2:0] == 1) (the next z3).
    wire [4:0] dm1n;
    wire b2, b4, eq0, eqc1;
    assign dm1n[0] = c[0];
    sky130_fd_sc_hd__xor2_1  k_d1  (.A(c[1]), .B(c[0]), .X(dm1n[1]));
    sky130_fd_sc_hd__nor2_1  k_b2  (.A(c[1]), .B(c[0]), .Y(b2));
    sky130_fd_sc_hd__xnor2_1 k_d2  (.A(c[2]), .B(b2), .Y(dm1n[2]));
    sky130_fd_sc_hd__xor2_1  k_d3  (.A(c[3]), .B(z3n), .X(dm1n[3]));
    sky130_fd_sc_hd__nor2_1  k_b4  (.A(z3n), .B(c[3]), .Y(b4));
    sky130_fd_sc_hd__xnor2_1 k_d4  (.A(c[4]), .B(b4), .Y(dm1n[4]));
    sky130_fd_sc_hd__nor3_1  k_e0  (.A(z3n), .B(c[3]), .C(c[4]), .Y(eq0));
    sky130_fd_sc_hd__nor3b_1 k_e1  (.A(c[2]), .B(c[1]), .C_N(c[0]), .Y(eqc1));

    // Load or count: one mux2i a bit, the same for hit and z3.
    wire [4:0] cn;
    wire hitn_d, z3n_d;
    sky130_fd_sc_hd__mux2i_1 k_c0 (.A0(dm1n[0]), .A1(l2n[0]), .S(ld), .Y(cn[0]));
    sky130_fd_sc_hd__mux2i_1 k_c1 (.A0(dm1n[1]), .A1(l2n[1]), .S(ld), .Y(cn[1]));
    sky130_fd_sc_hd__mux2i_1 k_c2 (.A0(dm1n[2]), .A1(l2n[2]), .S(ld), .Y(cn[2]));
    sky130_fd_sc_hd__mux2i_1 k_c3 (.A0(dm1n[3]), .A1(l2n[3]), .S(ld), .Y(cn[3]));
    sky130_fd_sc_hd__mux2i_1 k_c4 (.A0(dm1n[4]), .A1(l2n[4]), .S(ld), .Y(cn[4]));
    sky130_fd_sc_hd__mux2i_1 k_h  (.A0(eq0),  .A1(lh),  .S(ld), .Y(hitn_d));
    sky130_fd_sc_hd__mux2i_1 k_z  (.A0(eqc1), .A1(lz3), .S(ld), .Y(z3n_d));

    always_ff @(posedge sclk) begin
        c    <= cn;
        hitn <= hitn_d;
        z3n  <= z3n_d;
    end

    // ------------------------------------------------------------------
    // Hold-off state, on step edges: busy cleared synchronously (sclk runs
    // in reset: pen is clear), busy_c following it, rch and pen cleared
    // asynchronously.
    // ------------------------------------------------------------------
    always_ff @(posedge sclk) begin
        busy   <= rsync2 & (start | (busy & ~done));
        busy_c <= start | (busy & ~done);
    end

    // rch's next state as kit cells, two cells from the flops and a nand2
    // (m_t1n = ~(start & dz) is shared with mr):
    //   rch <= (start & dz) | (busy_c & (rch ^ hit))
    wire m_t1n, m_t2n, m_h, mr_d;
    wire r_x, r_xn, rch_d;
    sky130_fd_sc_hd__xnor2_1  k_r1 (.A(rch), .B(hitn), .Y(r_x));
    sky130_fd_sc_hd__nand2_1  k_r2 (.A(busy_c), .B(r_x), .Y(r_xn));
    sky130_fd_sc_hd__nand2_1  k_r3 (.A(m_t1n), .B(r_xn), .Y(rch_d));

    always_ff @(posedge sclk or negedge arst_n) begin
        if (!arst_n) begin
            rch <= 1'b0;
            pen <= 1'b0;
        end else begin
            rch <= rch_d;
            pen <= (start & coarse) | (pen & busy_c & ~done);
        end
    end

    // mr: the first gated clock of rch, straight from a flop on gclk (which
    // sees every gated edge): set at the step edge where rch rises, cleared at
    // the next gated edge. (As rch & ~(rch one edge late), it came through a
    // gate 0.4 ns late at ss_cold and shortened the recharge: docs/failures.md.)
    // mr's next state, stp & ((start & dz) | (busy_c & hit & ~rch)), as kit
    // cells: two cells from the flops, then one a21boi.
    // Force-off: while hold is set, an event's mr is not issued, neither at
    // its rch rise (hqn in k_m3) nor at E0 with dly = 0 (hqn in k_m7, whose
    // E0 term is k_m1's with dz & hqn; rch keeps k_m1's, so the event's
    // timing is unchanged): its recharge waits for `off` to fall. The
    // off-recharge (ofall: hold set, `off` fallen and no hold-off for two
    // gated edges, so pen is clear and stp is 1) issues mr for one gated
    // clock, through k_m3.
    wire ofall;
    sky130_fd_sc_hd__nand4b_1 k_m1 (.A_N(busy_c), .B(s1), .C(s2n), .D(dz), .Y(m_t1n));
    sky130_fd_sc_hd__nor2_1   k_m2 (.A(hitn), .B(rch), .Y(m_h));
    sky130_fd_sc_hd__a31oi_1  k_m3 (.A1(busy_c), .A2(m_h), .A3(hqn), .B1(ofall), .Y(m_t2n));
    wire m_t1hn, dzh;
    sky130_fd_sc_hd__and2_1   k_m6 (.A(dz), .B(hqn), .X(dzh));
    sky130_fd_sc_hd__nand4b_1 k_m7 (.A_N(busy_c), .B(s1), .C(s2n), .D(dzh), .Y(m_t1hn));
    sky130_fd_sc_hd__a21boi_1 k_m4 (.A1(m_t1hn), .A2(m_t2n), .B1_N(stp), .Y(mr_d));
    sky130_fd_sc_hd__nor3_1   k_m5 (.A(o1), .B(bz), .C(hqn), .Y(ofall));

    always_ff @(posedge gclk or negedge arst_n) begin
        if (!arst_n) mr <= 1'b0;
        else         mr <= mr_d;
    end

    // armed_q: set one gated clock after busy falls, cleared one after it
    // rises (so dead has no dip at E0). busy_c and pen fall with busy; they
    // are here so that a state with either set and busy clear (none that the
    // logic reaches) keeps the gate open until it has cleared itself: busy_c
    // set alone would set rch and mr for one step, and the gate must stay
    // open to clear them (a deposited state of the logic bench found it).
    // rch is left out: it is set only with busy_c (the path from rch, a
    // dfrtp, through a nor3 to gclk_g was the attempt's worst).
    always_ff @(posedge gclk_g or negedge arst_n) begin
        if (!arst_n) armed_q <= 1'b0;
        else         armed_q <= ~(busy | busy_c | pen);
    end

    // ------------------------------------------------------------------
    // Force-off: o1, bz, hmc, hold and its copy hqn on oclk, which runs only
    // while `off` differs from the mask hm (or in reset); hm and hmn on
    // gclk_g. G1, G2, G3, G4 are the gated edges after `off` changes (the
    // gate opens on it at once):
    //   `off` rises: o1 at G1; hold (MQ on, the keeper off) and hmc (sense
    //   masked from s1 and the row) at G2; hm at G3, which shuts the gate
    //   (held, idle: no gated clock runs). An avalanche sensed before G2 is
    //   counted; its event runs its hold-off and row pulse to the end, with
    //   its mr withheld once hold is set, and hold stays set while a
    //   hold-off runs (bz) and then while `off` is high.
    //   `off` falls: o1 at G1; at G2 (hold set, o1 clear, no hold-off for
    //   two edges: ofall) hold clears and mr rises, the off-recharge; at G3
    //   mr clears and so does hmc; at G4 hm, and the gate shuts. The row
    //   stays low throughout, and sense (held high, then reset by mr) is
    //   masked until hmc clears. If `off` fell during a hold-off whose mr
    //   was withheld, the off-recharge comes three gated edges after it.
    //   An `off` pulse that ends before G2 is ignored (o1 is left set, and
    //   harmless: it masks nothing).
    //   Reset: o1 takes off | ~arst_n on oclk (which runs in reset), so hqn
    //   and hmc are set in reset whatever `off` is, while the port hold
    //   follows `off` alone (o1h): `off` in reset holds MQ on, reset alone
    //   leaves MQ to the quench loop and the keeper on. After the release o1
    //   follows `off`: low, the off-recharge arms the channel (hold, if it
    //   was low, stays low); high, it stays held.
    // ------------------------------------------------------------------
    // oclk: the force-off flops' own gated clock (the architecture's "its
    // synchroniser runs on its own gated clock"): ~rsync2 | (off ^ hm), with
    // ochn = ~(off ^ hm) = off ^ hmn one xor2 from hmn's flop on gclk_g.
    wire oclk, ogate, ochn;
    sky130_fd_sc_hd__xor2_1  u_och   (.A (off), .B (hmn), .X (ochn));
    sky130_fd_sc_hd__nand2_1 u_ogate (.A (rsync2), .B (ochn), .Y (ogate));
    sky130_fd_sc_hd__dlclkp_1 u_cg_off (
        .GATE (ogate),
        .CLK  (gclk_g),
        .GCLK (oclk)
    );

    always_ff @(posedge oclk) begin
        o1   <= off | ~arst_n;             // inside, reset acts as `off`
        o1h  <= off;
        bz   <= ~armed_q;
        hmc  <= hm_d;
        hqn  <= ~(o1 | (~hqn & bz & rsync2));
        hold <= o1h | (hold & bz & rsync2);  // the same from `off` alone, for the port
    end

    // hmc <= o1 | (hmc & ~hqn); hm and hmn take hmc one gated edge later
    // (a flop each, straight from hmc: a next state computed from oclk's
    // flops missed gclk_g's setup by 0.13 ns, the skew between the two).
    assign hm_d = o1 | (hmc & ~hqn);
    sky130_fd_sc_hd__dfxtp_1 u_hm  (.CLK (gclk_g), .D (hmc), .Q (hm));
    sky130_fd_sc_hd__dfxtp_1 u_hmn (.CLK (gclk_g), .D (~hmc), .Q (hmn));

    // ------------------------------------------------------------------
    // Row output: an armed channel marks onset at once through sense
    // ------------------------------------------------------------------
    assign dead = busy | s1 | (sense & armed_q & ~hmc) | reset_active;

endmodule

`default_nettype wire
