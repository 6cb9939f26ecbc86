// holdoff: digital hold-off of the klaxon-quench SPAD channel.
//
// Times the dead time with the 500 MHz bench clock and drives the recharge
// pulse (rch), the recharge switch's first clock (mr) and the row output (dead).
// Synthesisable for sky130_fd_sc_hd (Yosys read_slang); simulable by Icarus with
// the kit's cell models (-DFUNCTIONAL).
//
// Clocking (design review R1): only u_cg_main sees the free clock `clk`. Its
// enable is asynchronous (sense | busy | reset_active | ~armed_q) and its latch
// is the first synchroniser stage. Every flop is clocked by gclk or by one of
// two gates fed from gclk: u_cg_code (one clock per event, samples the codes at
// E0) and u_cg_pre (the coarse prescaler, enabled only in the coarse range).
// Armed and idle, gclk stands still and only u_cg_main's latch toggles.
//
// Timing (R2): E0 = the gclk edge at which s2 captures 1 (sense to E0 in
// (T, 2T] plus the gate's setup). The step edges after E0 count 1, 2, ...
// (every gclk edge in the fine range, every 8th in the coarse range). `cnt`
// holds the number of the coming step edge in the current phase; a registered
// compare (hit) looks one count ahead, so the step edge that completes the
// phase ends it from flops only, and rch, mr and busy come straight from
// flops: no cycle is lost after E0.
//   rch rises at step max(dly,1) after E0 and falls max(wid,1) steps later;
//   mr is high for the first gated clock of rch;
//   dead = busy | (sense & armed_q) | reset_active (R4).
// While rch is high the synchroniser is cleared by rch itself (a flop), so a
// stale sense is never a new event; a sense still high when rch falls is
// synchronised again and is a new event (R3, R4).
//
// Codes (R7): dly, wid, coarse are sampled once per event, at E0, by a register
// on a one-cycle clock gate (enable = the cycle before E0). A change during a
// dead time acts at the next event. The step counter wraps and never stalls, so
// a phase lasts at most 32 steps from any state; rch and mr are forced low
// whenever busy is low, so every state decodes back to IDLE.
//
// Reset (R5): rst_n asserts asynchronously; its release is synchronised by two
// flops on gclk (reset_active holds u_cg_main open). In reset rch = mr = 0,
// state, counter and synchroniser clear, armed_q = 0, dead = 1.

`timescale 1ns / 1ps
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
    logic armed_q;               // set one gated clock after rch falls
    wire  reset_active = ~rst_n | ~rsync2;
    wire  gate_en      = sense | busy | reset_active | ~armed_q;
    wire  gclk;

    sky130_fd_sc_hd__dlclkp_1 u_cg_main (
        .GATE (gate_en),
        .CLK  (clk),
        .GCLK (gclk)
    );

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

    wire arst_n = rsync2;        // asynchronous reset of every other flop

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
    // Codes, sampled once per event at E0 on a one-cycle clock gate. They
    // are stored as max(code,1) - 1, the last count before the phase's final
    // step, so the look-ahead compare below needs no adder. These flops need
    // no reset: they are written at every E0 before any use.
    // ------------------------------------------------------------------
    logic [4:0] dm1_q, wm1_q;
    logic       coarse_q;
    wire        cclk;
    wire  [4:0] dm1_d = (dly == 5'd0) ? 5'd0 : dly - 5'd1;
    wire  [4:0] wm1_d = (wid == 5'd0) ? 5'd0 : wid - 5'd1;

    sky130_fd_sc_hd__dlclkp_1 u_cg_code (
        .GATE (start),
        .CLK  (gclk),
        .GCLK (cclk)
    );

    always_ff @(posedge cclk) begin
        dm1_q    <= dm1_d;
        wm1_q    <= wm1_d;
        coarse_q <= coarse;
    end

    // ------------------------------------------------------------------
    // Coarse prescaler: 3 bits on its own gate, clocked only in the coarse
    // range while busy. It is 0 at every E0 (reset clears it and each coarse
    // event ends on a step edge, where it wraps to 0), and the rch rise is a
    // step edge too, so it restarts at E0 and at the rch rise.
    // ------------------------------------------------------------------
    logic [2:0] pre;
    wire        pclk;

    sky130_fd_sc_hd__dlclkp_1 u_cg_pre (
        .GATE (coarse_q & busy),
        .CLK  (gclk),
        .GCLK (pclk)
    );

    always_ff @(posedge pclk or negedge arst_n) begin
        if (!arst_n) pre <= 3'd0;
        else         pre <= pre + 3'd1;
    end

    // ------------------------------------------------------------------
    // Hold-off: step counter and a registered compare one count ahead.
    // cnt is the number of the coming step edge in the current phase; hit is
    // (cnt == max(code,1)) for the phase's code, computed one edge early and
    // registered, so that edge ends the phase (fire) from flops only.
    // ------------------------------------------------------------------
    logic [4:0] cnt;
    logic       hit;

    wire [4:0] tm1  = rch ? wm1_q : dm1_q;             // target - 1, this phase
    wire       step = ~coarse_q | (pre == 3'd7);       // a step edge comes
    wire       fire = busy & step & hit;               // this edge ends a phase

    always_ff @(posedge gclk or negedge arst_n) begin
        if (!arst_n) begin
            busy    <= 1'b0;
            rch     <= 1'b0;
            mr      <= 1'b0;
            cnt     <= 5'd0;
            hit     <= 1'b0;
            armed_q <= 1'b0;
        end else begin
            busy    <= start | (busy & ~(fire & rch));
            rch     <= busy & (rch ^ fire);
            mr      <= busy & fire & ~rch;
            armed_q <= ~busy & ~rch;
            if (start | fire)      cnt <= 5'd1;
            else if (busy & step)  cnt <= cnt + 5'd1;    // wraps, never stalls
            // hit for the state after this edge:
            if (start)             hit <= (dm1_d == 5'd0);  // dly <= 1: rise at step 1
            else if (fire)         hit <= ~rch & (wm1_q == 5'd0); // wid <= 1
            else if (busy & step)  hit <= (cnt == tm1);     // cnt + 1 == target
        end
    end

    // ------------------------------------------------------------------
    // Row output: an armed channel marks onset at once through sense
    // ------------------------------------------------------------------
    assign dead = busy | (sense & armed_q) | reset_active;

endmodule

`default_nettype wire
