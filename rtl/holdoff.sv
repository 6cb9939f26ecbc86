// holdoff: digital hold-off of the klaxon-quench SPAD channel.
//
// Times the dead time with the 500 MHz bench clock and drives the recharge
// pulse (rch), the recharge switch's first clock (mr) and the row output (dead).
// Synthesisable for sky130_fd_sc_hd (Yosys read_slang); simulable by Icarus with
// the kit's cell models (-DFUNCTIONAL).
//
// Clocking (design review R1): only u_cg_main sees the free clock `clk`. Its
// enable is asynchronous (sense | open_q | reset_active; open_q = busy now or
// at the last gated edge, i.e. ~armed_q) and its latch is the first
// synchroniser stage. Its output drives one kit clock buffer (gclk: the
// synchroniser and state flops) and three gates: u_cg_code (one clock per
// event, samples the codes at E0), u_cg_pre (the coarse prescaler, enabled
// only in the coarse range) and u_cg_step (sclk: the step counter, every edge
// in the fine range, step edges only in the coarse range). Armed and idle,
// gclk stands still and only u_cg_main's latch toggles.
//
// Timing (R2): E0 = the gclk edge at which s2 captures 1 (sense to E0 in
// (T, 2T] plus the gate's setup). The step edges after E0 count 1, 2, ...
// (every gclk edge in the fine range, every 8th in the coarse range). Each
// edge acts from flops through one or two gates (500 MHz at ss_n40C_1v60):
// the step counter is a 5-bit LFSR loaded with a start state that is a
// function of the code (computed from the quasi-static code inputs, off the
// clock path) and ends at a fixed state; `hit` (the coming step ends the
// phase) and `stp` (the coming edge is a step edge) are registered one edge
// ahead, so the step edge that completes a phase ends it from flops only, and
// rch, mr and busy come straight from flops: no cycle is lost after E0.
//   rch rises at step max(dly,1) after E0 and falls max(wid,1) steps later;
//   mr is high for the first gated clock of rch;
//   dead = busy | (sense & armed_q) | reset_active (R4).
// While rch is high the synchroniser is cleared by rch itself (a flop), so a
// stale sense is never a new event; a sense still high when rch falls is
// synchronised again and is a new event (R3, R4).
//
// Codes (R7): wid and coarse are sampled once per event, at E0, by a register
// on a one-cycle clock gate (enable = the cycle before E0), and the delay
// phase's start state is loaded into the counter at the same edge. A change
// during a dead time acts at the next event. A torn sample can only give
// another LFSR state or the lock-up state, which ends its phase at the first
// step, so a phase lasts at most 31 steps from any state; rch and mr are
// forced low whenever busy is low, so every state decodes back to IDLE.
//
// Reset (R5): rst_n asserts asynchronously; its release is synchronised by two
// flops on gclk (reset_active holds u_cg_main open) and reaches the other
// gclk flops through a kit buffer. In reset rch = mr = 0, state and
// synchroniser clear, armed_q = 0, dead = 1; the counter loads the delay
// phase at every gated edge (busy is low), the prescaler clears on rst_n.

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
    logic busy;                  // from E0 until rch falls
    logic open_q;                // busy at the last gated edge
    wire  armed_q      = ~open_q;    // set one gated clock after rch falls
    wire  reset_active = ~rst_n | ~rsync2;
    wire  gate_en      = sense | open_q | reset_active;
    wire  gclk_g, gclk;

    sky130_fd_sc_hd__dlclkp_1 u_cg_main (
        .GATE (gate_en),
        .CLK  (clk),
        .GCLK (gclk_g)
    );

    // The gated clock's tree: one kit clock buffer, so that the gate's small
    // latch does not drive every clock pin (a slow clock edge slows every
    // flop's clock-to-Q at the ss corners).
    sky130_fd_sc_hd__clkbuf_8 u_gclk_buf (.A (gclk_g), .X (gclk));

    // ------------------------------------------------------------------
    // Reset: asynchronous assert, release synchronised on gclk
    // ------------------------------------------------------------------
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            rsync1 <= 1'b0;
            rsync2 <= 1'b0;
        end else begin
            rsync1 <= 1'b1;
            rsync2 <= rsync1;
        end
    end

    // Asynchronous reset of the other gclk flops, through a kit buffer: rsync2
    // itself only drives this buffer and the clock gate's enable.
    wire arst_n;
    sky130_fd_sc_hd__buf_4 u_rst_buf (.A (rsync2), .X (arst_n));

    // ------------------------------------------------------------------
    // Event synchroniser: two flops on gclk, held clear while rch is high
    // ------------------------------------------------------------------
    logic s1, s2;

    always_ff @(posedge gclk or negedge arst_n) begin
        if (!arst_n) begin
            s1 <= 1'b0;
            s2 <= 1'b0;
        end else begin
            s1 <= sense & ~rch;
            s2 <= s1 & ~rch;
        end
    end

    // The cycle before E0: s2 is about to capture 1 and no hold-off runs.
    wire start = s1 & ~s2 & ~busy;

    // ------------------------------------------------------------------
    // Step counter: a 5-bit LFSR, c_next = {c[3:0], ~(c[4] ^ c[1])}, whose
    // 31-state cycle ends each phase at the fixed state TERM = 5'b11110.
    // A phase of N steps (N = max(code,1)) starts in the state N-1 steps
    // before TERM; that start state is a function of the code alone, computed
    // from the quasi-static code inputs (off the clock path) and loaded at E0
    // (delay) or taken from the code register (width). `hit` is the
    // registered (c[4:1] == 4'b1111): the coming step edge completes the
    // phase. It is 1 at TERM and at the XNOR LFSR's lock-up state 5'b11111,
    // which only a torn code sample can load: that phase then ends at its
    // first step, so every state leads back to IDLE and no phase lasts more
    // than 31 steps.
    // ------------------------------------------------------------------
    function automatic logic [4:0] lfsr_prev(input logic [4:0] n);
        return {~(n[0] ^ n[2]), n[4:1]};
    endfunction

    // Start state of a phase of max(code,1) steps.
    function automatic logic [4:0] start_state(input logic [4:0] code);
        logic [4:0] s;
        s = 5'b11110;                          // TERM: one step left
        for (int k = 2; k <= 31; k++)
            if (k <= code) s = lfsr_prev(s);
        return s;
    endfunction

    wire [4:0] ld_d  = start_state(dly);       // delay phase, loaded at E0
    wire       dlo_d = (dly <= 5'd1);          // its hit: one step
    wire [4:0] lw_d  = start_state(wid);       // width phase, to the register
    wire       wlo_d = (wid <= 5'd1);

    // ------------------------------------------------------------------
    // Codes, sampled once per event at E0 on a one-cycle clock gate (the
    // width phase's start state and hit, and the range). These flops need no
    // reset: they are written at every E0 before any use.
    // ------------------------------------------------------------------
    logic [4:0] lw_q;
    logic       wlo_q, coarse_q;
    wire        cclk;

    sky130_fd_sc_hd__dlclkp_1 u_cg_code (
        .GATE (start),
        .CLK  (gclk_g),
        .GCLK (cclk)
    );

    always_ff @(posedge cclk) begin
        lw_q     <= lw_d;
        wlo_q    <= wlo_d;
        coarse_q <= coarse;
    end

    // ------------------------------------------------------------------
    // Coarse prescaler: 3 bits on its own gate, clocked only in the coarse
    // range while busy. It is 0 at every E0 (reset clears it and each coarse
    // event ends on a step edge, where it wraps to 0). Its reset is rst_n
    // itself: pclk is stopped whenever rst_n is released (busy is held clear
    // until two gclk edges later), so the release needs no synchroniser.
    // ------------------------------------------------------------------
    logic [2:0] pre;
    wire        pclk;

    sky130_fd_sc_hd__dlclkp_1 u_cg_pre (
        .GATE (coarse_q & busy),
        .CLK  (gclk_g),
        .GCLK (pclk)
    );

    logic       p6;                            // pre == 6, registered

    always_ff @(posedge pclk or negedge rst_n) begin
        if (!rst_n) begin
            pre <= 3'd0;
            p6  <= 1'b0;
        end else begin
            pre <= pre + 3'd1;
            p6  <= (pre == 3'd5);
        end
    end

    // ------------------------------------------------------------------
    // Hold-off. Registered look-ahead flags, so each edge acts from flops:
    //   stp: the coming gclk edge is a step edge (fine: every edge; coarse:
    //        the edge where pre wraps, i.e. set when pre becomes 7);
    //   hit: the coming step edge completes the phase;
    //   fire = hit & stp: the coming edge ends a phase.
    // Outside a hold-off the counter, hit and stp follow the delay code, so
    // E0 loads them.
    // ------------------------------------------------------------------
    logic [4:0] c;
    logic       hit, stp;
    wire        sclk;

    wire        fire = hit & stp;               // this edge ends a phase
    wire        load = ~busy | hit;             // at an sclk edge: load, else advance
    wire  [4:0] l_st  = busy ? lw_q  : ld_d;    // width phase, or delay phase at E0
    wire        l_hit = busy ? wlo_q : dlo_d;

    // Step clock: the counter and hit see only step edges (and every edge
    // outside a hold-off, so E0 loads the delay phase). Fed, like the other
    // two gates, from the main gate's output beside the clock buffer, so
    // sclk and gclk arrive together.
    sky130_fd_sc_hd__dlclkp_1 u_cg_step (
        .GATE (~busy | stp),
        .CLK  (gclk_g),
        .GCLK (sclk)
    );

    // No reset needed: reset holds busy low and gclk running, so every sclk
    // edge in reset loads the delay phase.
    always_ff @(posedge sclk) begin
        if (load) begin
            c   <= l_st;
            hit <= l_hit;
        end else begin
            c   <= {c[3:0], ~(c[4] ^ c[1])};
            hit <= &c[3:0];                     // the next state is TERM (or lock-up)
        end
    end

    always_ff @(posedge gclk or negedge arst_n) begin
        if (!arst_n) begin
            busy    <= 1'b0;
            rch     <= 1'b0;
            mr      <= 1'b0;
            open_q  <= 1'b1;
            stp     <= 1'b0;
        end else begin
            busy    <= start | (busy & ~(fire & rch));
            rch     <= busy & (rch ^ fire);
            mr      <= busy & fire & ~rch;
            open_q  <= busy;                    // busy at the last edge: armed_q falls one clock
                                                // after busy rises, so dead has no dip at E0
            stp     <= busy ? (~coarse_q | p6) : ~coarse;
        end
    end

    // ------------------------------------------------------------------
    // Row output: an armed channel marks onset at once through sense
    // ------------------------------------------------------------------
    assign dead = busy | (sense & armed_q) | reset_active;

endmodule

`default_nettype wire
