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
//   - s2n and armed_q, straight on gclk_g: both feed u_cg_main's enable,
//     which they so reach ~0.4 ns sooner;
//   - u_cg_pre (pclk): the coarse prescaler, only in a coarse hold-off;
//   - u_cg_rst (rclk): the reset synchroniser, only until a reset's release
//     has passed it.
// Armed and idle, gclk_g stands still and only u_cg_main's latch toggles. In
// a fine hold-off 14 flops see every gated edge (10 on sclk, 2 on gclk, 2 on
// gclk_g); the prescaler's 4 and the reset synchroniser's 2 see none.
// The enable holds u_cg_main open from sense to E0 (sense, then s2), from E0
// to the edge after it (s2: at dly = 0 the recharge starts at E0 and sense
// may fall before the next edge) and until a gated clock after the hold-off
// (~armed_q).
// Timing at ss_n40C_1v60 (attempt 4, docs/failures.md): the gate's loop is
// u_cg_main's delay + a dfxtp_1 or dfrtp_1 clock-to-Q (rising Q, the same in
// both) + the nand3 + the dlclkp_4's GATE setup (0.37 ns, against 0.59 on an
// sdlclkp_4's GATE or SCE); flops without an asynchronous reset (dfxtp_1,
// 0.64 ns falling clock-to-Q against the dfrtp_1's 0.81) wherever a
// synchronous clear serves: the gated clocks run in reset (rst_n opens
// u_cg_main, armed_q is cleared asynchronously and holds it open until the
// release has passed, pen is cleared so that sclk runs).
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
// The step counter c counts the code down: loaded with the code, it
// decrements at each step, and the registered look-ahead `hit` (1 when the
// coming step completes the phase: code <= 1 at a load, c == 2 before a
// decrement) ends the phase from a flop. busy, rch and pen change only on step
// edges, so they sit on sclk with the counter and act on `hit` alone; only
// u_cg_step's enable stp (the coming gated edge is a step edge: 1 unless the
// prescaler is running and not about to wrap) looks at the prescaler.
// While rch is high the synchroniser is cleared by rch itself (a flop), so a
// stale sense is never a new event; a sense still high when rch falls is
// synchronised again and is a new event (R3, R4).
//
// Codes (R7): quasi-static, with a safe state machine. At E0 the counter
// loads dly (or wid when dly = 0), the rch flop takes dly = 0 and pen takes
// coarse; wid is loaded again when rch rises. A change during a dead time so
// acts by the next event (a width change may act in the current one). A torn
// sample gives a count from 0 to 31 with any hit, which ends its phase within
// 32 steps (the counter wraps, never stalls), or a range that pen holds for
// the whole event; so no dead time exceeds (32 + 32) steps plus latency. rch
// and pen are cleared whenever busy is low, so every state decodes back to
// IDLE within one edge or one event (tb/holdoff_tb.sv deposits random states;
// one that only an upset of armed_q reaches, armed_q set during a hold-off,
// closes the gate until the next input: docs/failures.md).
//
// Reset (R5): rst_n asserts asynchronously; its release is synchronised by two
// flops (rsync1, rsync2, on rclk) and reaches the other flops through a kit
// buffer (arst_n). In reset dead = 1 at once (reset_active); rch, mr, pen and
// armed_q clear at once (asynchronous clear: armed_q = 0 keeps u_cg_main open
// even with the clock stopped); busy, s1 and s2 clear synchronously at the
// first gated edge (u_cg_main is open in reset; pen = 0 keeps sclk running);
// the counter loads at every gated edge (busy is low and stp is 1), the
// prescaler clears on rst_n.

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
    output logic      rch,     // recharge pulse: MQ held off
    output logic      mr,      // first clock of rch: recharge switch on
    output wire       dead     // row output
);

    // ------------------------------------------------------------------
    // Clock gate on the free clock (the only cell that sees clk)
    // ------------------------------------------------------------------
    logic rsync1, rsync2;        // reset release synchroniser
    logic armed_q;               // 0 from E0 until one gated clock after busy falls
    logic s1, s2n, busy;         // event synchroniser (s2n = ~s2), hold-off running
    wire  reset_active = ~rst_n | ~rsync2;
    wire  gclk_g, gclk;

    // The main gate's enable, s2 | ~armed_q | sense | ~rst_n, as one kit
    // nand3 into a dlclkp_4's GATE: the timed inputs are two flops on gclk_g
    // (s2n, armed_q) straight into the nand3; the asynchronous ones (sense,
    // rst_n) come through one nor2b (false paths). At ss_n40C_1v60 the
    // dlclkp_4's GATE setup is 0.37 ns (enable falling) against the
    // sdlclkp_4's 0.59 (its SCE OR sits inside the cell), and the nand3 is
    // ~0.2 ns.
    wire quiet, gate_en;
    sky130_fd_sc_hd__nor2b_1 u_quiet   (.A (sense), .B_N (rst_n), .Y (quiet));
    sky130_fd_sc_hd__nand3_2 u_gate_en (.A (s2n), .B (armed_q), .C (quiet), .Y (gate_en));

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
    // and mr, off at once) and is the synchronous clear of busy, s1 and s2n,
    // which see gated edges all through reset (the gate is open).
    wire arst_n;
    sky130_fd_sc_hd__buf_4 u_rst_buf (.A (rsync2), .X (arst_n));

    // ------------------------------------------------------------------
    // Event synchroniser: two flops, held clear while rch is high
    // ------------------------------------------------------------------
    // s2n (s2 inverted, for the gate's nand3) sits on gclk_g with armed_q:
    // it also holds u_cg_main open from E0 until armed_q falls a gated clock
    // later, since at dly = 0 the recharge starts at E0 and sense may fall
    // before that edge.
    always_ff @(posedge gclk)
        s1 <= sense & ~rch & arst_n;

    always_ff @(posedge gclk_g)
        s2n <= ~(s1 & ~rch & arst_n);

    // The cycle before E0: s2 is about to capture 1 and no hold-off runs.
    wire start = s1 & s2n & ~busy;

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
    // Step counter: counts the code down, one count a step. Outside a
    // hold-off it loads at every step edge (every gated edge), so E0 loads
    // the first phase: the delay code, or the width code when dly = 0 (rch
    // then rises at E0). At the step that completes the delay phase it loads
    // the width code. No reset needed: reset holds busy low and sclk running.
    // busy_c is busy for the counter alone (no reset: it follows busy from
    // the first edge in reset), so that busy's own load stays small.
    // ------------------------------------------------------------------
    logic [4:0] c;
    logic       hit;                           // the coming step ends the phase
    (* keep *) logic busy_c;

    wire        dz    = (dly == 5'd0);
    wire        done  = hit & rch;             // the coming step ends the hold-off
    // The load outside a hold-off (E0's): the delay code, or the width code
    // when dly = 0; a function of the quasi-static codes alone (false paths).
    // Written so that busy_c chooses last (between this load and the running
    // count) and hit next (between the width code and the decrement), which
    // shortened the worst path by 0.1 ns on ABC's mapping.
    wire  [4:0] l0_c   = dz ? wid : dly;
    wire        l0_hit = dz ? (wid <= 5'd1) : (dly <= 5'd1);
    wire  [4:0] run_c   = hit ? wid : c - 5'd1;
    wire        run_hit = hit ? (wid <= 5'd1) : (c == 5'd2);   // next count 1: one step left

    always_ff @(posedge sclk) begin
        c      <= busy_c ? run_c   : l0_c;
        hit    <= busy_c ? run_hit : l0_hit;
        busy_c <= start | (busy & ~done);
    end

    // ------------------------------------------------------------------
    // Hold-off state, on step edges: busy cleared synchronously (sclk runs
    // in reset: pen is clear), rch and pen asynchronously.
    // ------------------------------------------------------------------
    always_ff @(posedge sclk)
        busy <= arst_n & (start | (busy & ~done));

    always_ff @(posedge sclk or negedge arst_n) begin
        if (!arst_n) begin
            rch <= 1'b0;
            pen <= 1'b0;
        end else begin
            rch <= (start & dz) | (busy & (rch ^ hit));
            pen <= (start & coarse) | (pen & busy & ~done);
        end
    end

    // mr: the first gated clock of rch, straight from a flop on gclk (which
    // sees every gated edge): set at the step edge where rch rises, cleared at
    // the next gated edge. (As rch & ~(rch one edge late), it came through a
    // gate 0.4 ns late at ss_cold and shortened the recharge: docs/failures.md.)
    always_ff @(posedge gclk or negedge arst_n) begin
        if (!arst_n) mr <= 1'b0;
        else         mr <= stp & ((start & dz) | (busy & hit & ~rch));
    end

    // armed_q: set one gated clock after busy falls, cleared one after it
    // rises (so dead has no dip at E0). rch and pen fall with busy; they are
    // here so that a state with rch or pen set and busy clear (none that the
    // logic reaches) keeps the gate open until it has cleared itself.
    always_ff @(posedge gclk_g or negedge arst_n) begin
        if (!arst_n) armed_q <= 1'b0;
        else         armed_q <= ~(busy | rch | pen);
    end

    // ------------------------------------------------------------------
    // Row output: an armed channel marks onset at once through sense
    // ------------------------------------------------------------------
    assign dead = busy | (sense & armed_q) | reset_active;

endmodule

`default_nettype wire
