// holdoff_tb: self-checking bench of rtl/holdoff.sv (Icarus, zero delay, with
// the kit's cell models compiled in -DFUNCTIONAL). The sign-off bench
// `logicbench` and `make logic-tb` run it.
//
// The clock has period T = 2 ns (first rising edge at 1 ns). The bench keeps
// its own model of the hold-off, written from the channel's architecture
// (section "Operation" and its code rules), not from the RTL: for an avalanche whose sense rises at ts (off
// an edge) in an armed channel, the first gated edge e1 is the first rising
// edge after ts (or the first after the last recharge pulse has ended, if
// later) and E0 = e1 + T. With S the step (T fine, 8T coarse, the range at
// E0), D = dly at E0 and W = max(wid, 1) with wid as it stands when rch rises:
//   rch rises at E0 + D*S (dly = 0: at E0 itself) and falls W*S later; mr is
//   high for one clock from the rch rise; dead rises at ts and falls with
//   rch; the next event raises dead no sooner than one clock after that; the
//   prescaler's clock runs 8(D + W) edges in a coarse hold-off, none in a
//   fine one; no gated clock runs while the channel is armed.
// Every event is also held to the architecture's bound (R7): onset to the end
// of rch within 2T + (32 + 32) steps.
//
// Parts: power-up reset and idle; a table of codes (0, 1, 4, 31 and others) in
// both ranges; sense at 20 phases against the clock; back-to-back events,
// sense rising at many points during rch, sense held through a hold-off;
// codes changed during a dead time, just before and just after E0 and at E0
// itself; random codes, ranges, phases and code changes (fixed seed); reset
// asserted at many points of a fine, a fine dly = 0 and a coarse hold-off
// (every state, at several phases against the clock), released with sense
// low and high, and with the clock stopped; random states deposited in every
// flop, each of which must come back to IDLE. After each reset and each
// deposited state the next event must be exact.
//
// Prints one line per failure (starting with FAIL or RESET FAIL), then
// `checks = N`, `failures = N` and `reset_failures = N`. Failure lines hold no
// '=' sign, so that only the three figures read as `name = value`.

`timescale 1ns / 1ps

module holdoff_tb;

    localparam real T   = 2.0;     // clock period, ns
    localparam real EPS = 0.001;   // time match tolerance, ns

    logic       clk = 1'b0, clk_run = 1'b1;
    logic       rst_n = 1'b1, sense = 1'b0, coarse = 1'b0, off = 1'b0;
    logic [4:0] dly = 5'd0, wid = 5'd0;
    wire        rch, mr, dead, hold;

    // The anode, for the force-off part (the channel's architecture, section
    // "Force-off input `off` (stage 5)"): `up` is the anode above V_TH+, so
    // that sense is high. A photon (task photon) raises it at once if the
    // SPAD is armed; hold raises it 1 ns later (MQ pulls the anode to VDD);
    // mr clears it 0.3 ns after it rises (the recharge resets the trigger),
    // unless hold is still high then (MR on; the anode rises again after mr).
    // Elsewhere the bench drives `sense` itself and `up` stays low.
    logic up = 1'b0;
    wire  sense_in = sense | up;
    always @(posedge hold) begin #1.0; if (hold === 1'b1 && mr !== 1'b1) up = 1'b1; end
    always @(posedge mr)   begin #0.3; up = 1'b0; end
    always @(negedge mr)   begin #1.0; if (hold === 1'b1) up = 1'b1; end

    holdoff dut (
        .clk (clk), .rst_n (rst_n), .sense (sense_in), .dly (dly), .wid (wid),
        .coarse (coarse), .off (off), .rch (rch), .mr (mr), .dead (dead), .hold (hold)
    );

    // Free clock; clk_run = 0 stops it low (edges stay on the same grid).
    always #(T / 2) clk = clk_run ? ~clk : 1'b0;

    integer checks = 0, failures = 0, reset_failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    task automatic rcheck(input bit ok, input string what);
        checks++;
        if (!ok) begin
            reset_failures++;
            $display("RESET FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    function automatic bit near(input real a, input real b);
        return (a - b < EPS) && (b - a < EPS);
    endfunction

    // First rising edge of the free clock strictly after t (t not before the
    // last rising edge).
    real clk_last_r = 0.0;
    always @(posedge clk) clk_last_r = $realtime;

    function automatic real next_edge(input real t);
        integer k;
        k = $rtoi($floor((t - clk_last_r) / T)) + 1;
        return clk_last_r + k * T;
    endfunction

    function automatic real maxr(input real a, input real b);
        return a > b ? a : b;
    endfunction

    // ------------------------------------------------------------------
    // Edge recorders and gated-clock counters
    // ------------------------------------------------------------------
    real    rch_r = -1.0, rch_f = -1.0, mr_r = -1.0, mr_f = -1.0, dead_r = -1.0, dead_f = -1.0;
    integer n_rch = 0, n_gclk = 0, n_sclk = 0, n_pclk = 0, n_rclk = 0, n_dead = 0, n_mr = 0, n_oclk = 0;
    real    hold_r = -1.0, hold_f = -1.0;

    always @(posedge rch)  begin rch_r = $realtime; n_rch++; end
    always @(negedge rch)  rch_f  = $realtime;
    always @(posedge mr)   mr_r   = $realtime;
    always @(negedge mr)   mr_f   = $realtime;
    always @(posedge dead) begin dead_r = $realtime; n_dead++; end
    always @(posedge hold) hold_r = $realtime;
    always @(negedge hold) hold_f = $realtime;
    always @(posedge mr)   n_mr++;
    // No recharge while held: mr rises only where hold was low before the
    // edge (or falls at it: the off-recharge).
    always @(posedge mr) begin
        #0.01;
        check(!(hold === 1'b1 && hold_r < mr_r - EPS),
              $sformatf("mr rose at %0.3f while held (hold high since %0.3f)", mr_r, hold_r));
    end
    always @(negedge dead) dead_f = $realtime;
    always @(posedge dut.gclk_g) n_gclk++;
    always @(posedge dut.sclk)   n_sclk++;
    always @(posedge dut.pclk)   n_pclk++;
    always @(posedge dut.rclk)   n_rclk++;
    always @(posedge dut.oclk)   n_oclk++;

    function automatic integer gated_edges();
        return n_gclk + n_sclk + n_pclk + n_rclk + n_oclk;
    endfunction

    // In reset, rch and mr stay low and dead high (checked every 0.25 ns and
    // just after each reset assertion). mr is never high without rch.
    // (The periodic check looks 1 ps after its tick, and only once reset has
    // been low for that picosecond: the order of events within one time step
    // is not defined; the check below covers the assertion itself.)
    real rst_fall = -1.0;
    always @(negedge rst_n) rst_fall = $realtime;
    // The reset's recharge: mr at the third gated edge after rsync2 rises
    // (the release's second edge), also when the clock was stopped across it.
    real rrec_t = -1.0;
    always @(posedge dut.rsync2) rrec_t = $realtime + 3 * T;
    always begin
        #0.249;
        if (!rst_n) begin
            #0.001;
            if (!rst_n && $realtime >= rst_fall + EPS - EPS / 10)
                rcheck(!rch && !mr && dead, $sformatf("in reset: rch %b, mr %b, dead %b (all must be 0, 0, 1)", rch, mr, dead));
        end else #0.001;
        if (mr === 1'b1 && rch !== 1'b1 && !near(mr_r, hold_f) && !near(mr_r, rrec_t))
            check(0, "mr high while rch is low, outside an off-recharge (mr rising where hold falls) or the reset's recharge (three gated edges after rsync2 rises)");
    end
    always @(negedge rst_n) begin
        #0.001;
        rcheck(!rch && !mr && dead, "rch or mr not cleared at once by the reset's assertion");
    end

    // Waits (bounded) for rch to take a value; returns 0 on timeout.
    task automatic wait_rch(input bit v, input real limit, output bit ok);
        real t0;
        t0 = $realtime;
        ok = 0;
        while ($realtime - t0 < limit) begin
            if (rch === v) begin ok = 1; return; end
            #0.05;
        end
    endtask

    // Waits (bounded) until the channel is armed: dead low, armed_q set and
    // the main gate closed (no gated edge for two clocks).
    task automatic wait_armed(input real limit, output bit ok);
        real    t0;
        integer g;
        t0 = $realtime;
        ok = 0;
        while ($realtime - t0 < limit) begin
            #(T);
            if (dead === 1'b0 && rch === 1'b0 && mr === 1'b0 && dut.armed_q === 1'b1 && sense === 1'b0) begin
                g = n_gclk;
                #(2 * T);
                if (n_gclk == g && dead === 1'b0 && rch === 1'b0) begin ok = 1; return; end
            end
        end
    endtask

    // ------------------------------------------------------------------
    // One avalanche in an armed channel. sense rises `phase` ns after a
    // rising edge and falls 0.3 ns after mr rises, unless hold_sense.
    // Expected: D = d, W = max(w_rise, 1) (w_rise: the width code when rch
    // rises), step from c. `after` is the end of the last recharge pulse
    // (the synchroniser is clear until the edge after it). Checks E0, rise,
    // fall, mr, dead, the prescaler and the bound; returns through ok.
    // ------------------------------------------------------------------
    task automatic event_check(input int d, input int w_rise, input bit c, input real ts,
                               input real after, input string tag, input bit hold_sense,
                               input bit dead_at_onset, output bit ok);
        real    e0, step, rise, fall;
        integer ww, p0;
        step = c ? 8 * T : T;
        ww   = (w_rise == 0) ? 1 : w_rise;
        e0   = maxr(next_edge(ts), after + T) + T;
        rise = e0 + d * step;
        fall = rise + ww * step;
        p0   = n_pclk;
        if (dead_at_onset) begin
            #0.001;
            check(dead === 1'b1, {tag, ": dead does not rise at onset"});
        end
        wait_rch(1'b1, rise - $realtime + 2 * T, ok);
        check(ok, {tag, ": rch never rises"});
        if (!ok) return;
        check(near(rch_r, rise), $sformatf("%s: rch rises at %0.3f, expected E0 (%0.3f) + %0d steps: %0.3f (sense at %0.3f)",
              tag, rch_r, e0, d, rise, ts));
        check(near(mr_r, rch_r), {tag, ": mr does not rise with rch"});
        check(dead === 1'b1, {tag, ": dead low during the hold-off"});
        #0.3;
        if (!hold_sense) sense = 1'b0;
        wait_rch(1'b0, fall - $realtime + 2 * T, ok);
        check(ok, {tag, ": rch never falls"});
        if (!ok) return;
        check(near(rch_f, fall), $sformatf("%s: rch falls at %0.3f, expected rise + %0d steps: %0.3f",
              tag, rch_f, ww, fall));
        check(near(mr_f, mr_r + T), $sformatf("%s: mr lasts %0.3f ns, not one clock", tag, mr_f - mr_r));
        check(rch_f - ts <= 2 * T + 64 * step + EPS,
              $sformatf("%s: onset to the end of rch %0.3f ns, over 2T + 64 steps", tag, rch_f - ts));
        #0.001;
        check(near(dead_f, rch_f) && (dead === 1'b0 || hold_sense),
              $sformatf("%s: dead falls at %0.3f, not with rch at %0.3f", tag, dead_f, rch_f));
        if (!c) check(n_pclk == p0, {tag, ": prescaler clocked in the fine range"});
        else    check(n_pclk - p0 == 8 * (d + ww),
                      $sformatf("%s: prescaler clocked %0d times, not %0d", tag, n_pclk - p0, 8 * (d + ww)));
    endtask

    real ts_last;

    task automatic one_event(input int d, input int w, input bit c, input real phase,
                             input string tag, input bit hold_sense = 0);
        bit ok;
        dly = d; wid = w; coarse = c;
        @(posedge clk);
        #(phase);
        ts_last = $realtime;
        sense = 1'b1;
        event_check(d, w, c, ts_last, -100.0, tag, hold_sense, 1'b1, ok);
        if (!ok) sense = 1'b0;
    endtask

    // One event, then armed again.
    task automatic event_armed(input int d, input int w, input bit c, input real phase, input string tag);
        bit ok;
        one_event(d, w, c, phase, tag);
        wait_armed(40 * T, ok);
        check(ok, {tag, ": not re-armed"});
    endtask

    // ------------------------------------------------------------------
    // Reset helpers
    // ------------------------------------------------------------------
    // Releases reset at `phase` after a rising edge. Inside the logic reset
    // acts as `off` (the port hold alone follows `off`: low here), so
    // whatever sense does at the release (low, or high: an avalanche held
    // through reset, or a quench loop that came up set) the release starts
    // no hold-off and no row pulse: with R1 the release's first edge, rsync2
    // is set at R2 (dead falls there) and the reset's recharge follows as an
    // `off` fall's does, mr for one clock at R5 = R1 + 4T (o1 clears at R3,
    // bz at R4: armed_q is set only at R3); mr resets the trigger (sense low
    // 0.3 ns later), and the channel arms. Then a normal event must be exact.
    task automatic release_and_recover(input real phase, input bit sense_high, input string tag);
        real    rel, r1;
        integer nd, nr, nm;
        bit     ok;
        @(posedge clk); #(phase);
        rcheck(hold === off, $sformatf("%s: hold %b in reset with off %b (hold follows off alone)", tag, hold, off));
        rst_n = 1'b1;
        rel = $realtime;
        r1 = next_edge(rel);
        nr = n_rch;
        nm = n_mr;
        #(r1 + T - rel + 0.2);    // rsync2 set at the release's second edge
        rcheck(dead === 1'b0, {tag, ": released, dead still high two edges later"});
        nd = n_dead;
        #(r1 + 4 * T - $realtime + 0.01);
        rcheck(n_mr == nm + 1 && near(mr_r, r1 + 4 * T) && hold === 1'b0,
               $sformatf("%s: the reset's recharge: mr rose %0d times, last at %0.3f, expected once at %0.3f; hold %b",
                         tag, n_mr - nm, mr_r, r1 + 4 * T, hold));
        #0.29;
        if (sense_high) sense = 1'b0;    // mr resets the trigger
        wait_armed(80 * T, ok);
        rcheck(ok, {tag, ": not armed after the release"});
        rcheck(n_rch == nr && near(mr_f, mr_r + T),
               $sformatf("%s: after the release rch rose %0d times, mr lasted %0.3f ns (expected no hold-off, one clock)",
                         tag, n_rch - nr, mr_f - mr_r));
        rcheck(n_dead == nd && dead === 1'b0,
               $sformatf("%s: the row rose %0d times from the release to armed (a count of the reset's own)", tag, n_dead - nd));
        // back to IDLE: the next event is exact
        event_armed(4, 1, 1'b0, 0.7, {tag, ", next event"});
    endtask

    // Asserts reset `at` ns after an event's onset (codes d/w/c, sense at
    // phase 0.45), holds it 3T, releases it with sense low or high.
    task automatic reset_during(input int d, input int w, input bit c, input real at,
                                input bit sense_high, input string tag);
        real ts;
        dly = d; wid = w; coarse = c;
        @(posedge clk); #0.45;
        sense = 1'b1;
        ts = $realtime;
        #(at);
        rst_n = 1'b0;
        #0.001;
        rcheck(rch === 1'b0 && mr === 1'b0 && dead === 1'b1, {tag, ": rch or mr not off, or dead low, at once"});
        #(0.2);
        if (!sense_high) sense = 1'b0;
        #(3 * T);
        rcheck(dut.busy === 1'b0 && dut.pen === 1'b0 && dut.pre === 3'd0, {tag, ": hold-off state not clear in reset"});
        release_and_recover(0.3 + (at - $floor(at / T) * T) / 2.0, sense_high, tag);
    endtask

    // Deposits a value in a flop's variable (between clock edges; the flop
    // keeps it until its next edge or reset).
    `define DEPOSIT(sig, val) begin sig = val; end


    // ------------------------------------------------------------------
    // Force-off (the channel's architecture, section "Force-off input `off`
    // (stage 5)"). G1 is the first rising edge after `off` changes (the gate
    // opens on sense ^ off), G2 = G1 + T: hold follows `off` at G2; at an
    // `off` fall with no hold-off running, mr rises at G2 for one clock (the
    // off-recharge) and the channel is armed again after it; the row stays
    // low while held and through the off-recharge. An event under way runs
    // its hold-off and row pulse to the end; its mr is withheld if hold is
    // set when its rch rises, and that recharge comes three gated edges after
    // the event, once `off` has fallen.
    // ------------------------------------------------------------------
    // A photon: the anode rises at once if the SPAD is armed (not up, MR off).
    task automatic photon();
        if (!up && mr !== 1'b1 && hold !== 1'b1) up = 1'b1;
    endtask

    // Raises `off` at `phase` after a rising edge; checks hold at G2.
    task automatic off_rise(input real phase, input string tag, output real g2);
        real t;
        @(posedge clk); #(phase);
        t = $realtime;
        off = 1'b1;
        g2 = next_edge(t) + T;
        #(g2 - $realtime + 0.01);
        check(hold === 1'b1 && near(hold_r, g2),
              $sformatf("%s: off rose at %0.3f, hold %b (rose at %0.3f), expected at G2 %0.3f", tag, t, hold, hold_r, g2));
    endtask

    // Lowers `off` at `phase` after a rising edge; with `idle` (no hold-off
    // running), checks the off-recharge (mr at G2 for one clock, hold falling
    // there) and the row; then the channel must arm and the next event be exact.
    task automatic off_fall(input real phase, input bit idle, input string tag);
        real    t, g2;
        integer nd;
        bit     ok;
        @(posedge clk); #(phase);
        t = $realtime;
        nd = n_dead;
        off = 1'b0;
        g2 = next_edge(t) + T;
        if (idle) begin
            #(g2 - $realtime + T + 0.01);
            check(near(mr_r, g2) && near(mr_f, g2 + T),
                  $sformatf("%s: off fell at %0.3f, mr %0.3f to %0.3f, expected G2 %0.3f for one clock", tag, t, mr_r, mr_f, g2));
            check(near(hold_f, g2), $sformatf("%s: hold fell at %0.3f, expected G2 %0.3f", tag, hold_f, g2));
        end
        wait_armed(80 * T, ok);
        check(ok, {tag, ": not armed after off fell"});
        check(n_dead == nd && dead === 1'b0, $sformatf("%s: the row rose %0d times from off's fall to armed", tag, n_dead - nd));
        event_armed(4, 1, 1'b0, 0.55, {tag, ", next event"});
    endtask

    // Held and idle: photons are lost, no row, no mr, no gated clock.
    task automatic held_quiet(input int clocks, input string tag);
        integer g, nd, nm;
        #(3 * T);
        g = gated_edges(); nd = n_dead; nm = n_mr;
        for (int j = 0; j < clocks; j++) begin
            #(T);
            if (j % 5 == 2) photon();
        end
        check(gated_edges() == g, $sformatf("%s: %0d gated edges while held and idle", tag, gated_edges() - g));
        check(n_dead == nd && dead === 1'b0, {tag, ": the row rose while held"});
        check(n_mr == nm, {tag, ": mr rose while held"});
        check(up === 1'b1 && sense_in === 1'b1, {tag, ": the anode is not held up while held"});
    endtask

    // `off` rises `at` ns after an event's onset (fine d4w1, photon at 0.45
    // after an edge) and falls `len` ns later. The row pulse must end as
    // without `off`; the event's mr is withheld iff hold is set at its rch
    // rise; the recharge comes at G2 of the fall, or three gated edges after
    // the event when `off` fell during it; then armed, and the next event exact.
    task automatic off_in_event(input real at, input real len, input string tag);
        real    ts, e0, rise, fall, t_on, g2, t_f, g2f, exp_mr;
        integer nm, nd;
        bit     withheld, ok;
        dly = 4; wid = 1; coarse = 1'b0;
        @(posedge clk); #0.45;
        ts = $realtime;
        nd = n_dead;
        photon();
        e0 = next_edge(ts) + T;
        rise = e0 + 4 * T;
        fall = rise + T;
        #(at);
        t_on = $realtime;
        off = 1'b1;
        g2 = next_edge(t_on) + T;
        withheld = (g2 < rise - EPS) && (g2 < fall - EPS);
        nm = n_mr;
        #(len);
        t_f = $realtime;
        off = 1'b0;
        g2f = next_edge(t_f) + T;
        if (t_f < fall) begin
            // fell during the event
            #(maxr(fall + 3 * T, g2f) - $realtime + T + 0.01);
        end else #(g2f - $realtime + 2 * T);
        check(near(dead_f, fall) || t_on > fall,
              $sformatf("%s: the row fell at %0.3f, not at the event's end %0.3f", tag, dead_f, fall));
        check(n_dead == nd + 1, $sformatf("%s: %0d row pulses, not one", tag, n_dead - nd));
        if (withheld) begin
            // during the event: three gated edges after its end (bz, the
            // off logic's sample of ~armed_q, follows busy two edges late)
            exp_mr = (t_f < fall) ? maxr(fall + 3 * T, g2f) : g2f;
            check(near(mr_r, exp_mr),
                  $sformatf("%s: off at %0.3f (G2 %0.3f, rch rise %0.3f), fell at %0.3f: mr at %0.3f, expected %0.3f",
                            tag, t_on, g2, rise, t_f, mr_r, exp_mr));
            check(n_mr == nm + 1, $sformatf("%s: mr rose %0d times after off, not once", tag, n_mr - nm));
        end
        wait_armed(80 * T, ok);
        check(ok, {tag, ": not armed after off fell"});
        event_armed(4, 1, 1'b0, 0.55, {tag, ", next event"});
    endtask

    // ------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------
    integer i, k, g0, seed, nr, d, w, d2, w2, wr, tabs;
    bit     ok, c, c2;
    real    ts, e0, rise, tc, ph, lim, t0;
    string  st;
    integer codes[16][2] = '{'{0, 0}, '{0, 1}, '{1, 0}, '{1, 1}, '{4, 1}, '{31, 1}, '{31, 31}, '{0, 31},
                             '{4, 4}, '{9, 1}, '{2, 3}, '{16, 15}, '{15, 16}, '{1, 31}, '{31, 0}, '{4, 0}};

    initial begin
        seed = 20261222;
        // Power-up reset (asserted at 0.05 ns: the flops start unknown), sense
        // low: the channel arms and the clock stops.
        #0.05 rst_n = 1'b0;
        #(3.25);
        rst_n = 1'b1;
        wait_armed(20 * T, ok);
        rcheck(ok, "not armed after the power-up reset");

        // Idle: no gated clock runs while armed.
        g0 = gated_edges();
        #(100 * T);
        check(gated_edges() == g0, "a gated clock runs in idle");
        check(dead === 1'b0, "dead high in idle");

        // ---------------- Codes, both ranges ----------------
        for (i = 0; i < 16; i++) begin
            event_armed(codes[i][0], codes[i][1], 1'b0, 0.3 + 0.11 * i,
                        $sformatf("fine d%0dw%0d", codes[i][0], codes[i][1]));
            event_armed(codes[i][0], codes[i][1], 1'b1, 1.7 - 0.1 * i,
                        $sformatf("coarse d%0dw%0d", codes[i][0], codes[i][1]));
        end

        // ---------------- sense at every phase against the clock ----------------
        for (i = 0; i < 20; i++) begin
            ph = 0.02 + i * 0.1;
            event_armed(4, 1, 1'b0, ph, $sformatf("phase %0.2f fine d4w1", ph));
            event_armed(0, 1, 1'b0, ph, $sformatf("phase %0.2f fine d0w1", ph));
            if (i % 4 == 0) begin
                event_armed(31, 1, 1'b0, ph, $sformatf("phase %0.2f fine d31w1", ph));
                event_armed(4, 1, 1'b1, ph, $sformatf("phase %0.2f coarse d4w1", ph));
                event_armed(0, 1, 1'b1, ph, $sformatf("phase %0.2f coarse d0w1", ph));
            end
        end

        // ---------------- sense during and just after rch ----------------
        // Back-to-back: a new avalanche 0.1 ns after rch falls; dead low one clock.
        one_event(4, 1, 1'b0, 0.5, "b2b first");
        #0.1;
        ts = $realtime;
        sense = 1'b1;
        #(T + 0.2);
        check(near(dead_r - dead_f, T), $sformatf("b2b: dead low for %0.3f ns, not one clock", dead_r - dead_f));
        event_check(4, 1, 1'b0, ts, rch_f, "b2b second", 1'b0, 1'b0, ok);
        wait_armed(40 * T, ok);
        check(ok, "b2b: not re-armed");

        // sense rising at 24 points of a long rch (after mr), and at points
        // around its end: one new event each, its E0 two edges after rch
        // falls (or later), with dead low for one clock between.
        for (k = 0; k < 28; k++) begin
            dly = 2; wid = 12; coarse = 1'b0;
            one_event(2, 12, 1'b0, 0.6, $sformatf("late sense %0d, first", k));
            // one_event returns just after rch falls; rewind: wait for the next
            // event start point relative to that fall
            tc = rch_f;
            // sense rises at a time before the fall (during rch) or after it
            if (k < 24) begin
                // replay: a second event, sense rising k*0.95 ns after mr falls
                sense = 1'b0;
                wait_armed(40 * T, ok);
                dly = 2; wid = 12;
                @(posedge clk); #0.6;
                sense = 1'b1;
                wait (mr === 1'b1);
                #0.3 sense = 1'b0;
                wait (mr === 1'b0);
                #(0.05 + k * 0.95);
                if (rch === 1'b1) begin
                    ts = $realtime;
                    sense = 1'b1;
                    wait_rch(1'b0, 30 * T, ok);
                    #0.001;
                    check(dead === 1'b0, $sformatf("late sense %0d: dead does not fall with rch", k));
                    event_check(2, 12, 1'b0, ts, rch_f, $sformatf("late sense %0d, counted", k), 1'b0, 1'b0, ok);
                    check(near(dead_r - dead_f, 0.0) || dead_r > tc, $sformatf("late sense %0d: dead pulse order", k));
                end
            end else begin
                // sense rising 0.05 to 3 ns after the fall
                #(0.05 + (k - 24) * 0.9);
                ts = $realtime;
                sense = 1'b1;
                event_check(2, 12, 1'b0, ts, tc, $sformatf("sense %0.2f ns after rch", ts - tc), 1'b0, 1'b0, ok);
            end
            wait_armed(60 * T, ok);
            check(ok, $sformatf("late sense %0d: not re-armed", k));
        end

        // Coarse: sense rising during a 32 ns rch is counted after it.
        for (k = 0; k < 4; k++) begin
            dly = 1; wid = 2; coarse = 1'b1;
            @(posedge clk); #0.6;
            sense = 1'b1;
            wait (mr === 1'b1);
            #0.3 sense = 1'b0;
            #(3.1 + k * 7.3);
            ts = $realtime;
            sense = 1'b1;
            wait_rch(1'b0, 40 * T, ok);
            event_check(1, 2, 1'b1, ts, rch_f, $sformatf("coarse late sense %0d", k), 1'b0, 1'b0, ok);
            wait_armed(80 * T, ok);
            check(ok, "coarse late sense: not re-armed");
        end

        // A sense held high through a whole hold-off is a new event after it.
        nr = n_rch;
        one_event(2, 2, 1'b0, 0.9, "held sense", 1'b1);
        tc = rch_f;
        event_check(2, 2, 1'b0, tc - 0.5, tc, "held sense, next", 1'b0, 1'b0, ok);
        check(n_rch == nr + 2, "held sense: not a new event after rch");
        wait_armed(40 * T, ok);

        // ---------------- codes changed during a dead time ----------------
        // dly and coarse are taken at E0; wid when rch rises.
        dly = 6; wid = 2; coarse = 1'b0;
        fork
            one_event(6, 7, 1'b0, 0.4, "wid changed in the delay phase");   // wid 7 by the rise
            begin wait (dut.busy === 1'b1); #(2 * T + 0.3); dly = 11; wid = 7; coarse = 1'b1; end
        join
        wait_armed(40 * T, ok);
        event_armed(11, 7, 1'b1, 0.4, "codes changed, next event");
        fork
            one_event(3, 5, 1'b1, 1.2, "codes changed in the width phase");
            begin wait (rch === 1'b1); #(T + 0.3); dly = 20; wid = 9; coarse = 1'b0; end
        join
        wait_armed(80 * T, ok);
        event_armed(20, 9, 1'b0, 1.2, "codes changed in the width phase, next event");

        // Codes changed 0.05 ns before E0 (they act), 0.05 ns after (dly and
        // coarse do not; wid acts if rch is still to rise) and at E0 itself
        // (either; the event must stay within the bound, the next be exact).
        for (k = 0; k < 3; k++) begin
            dly = 5; wid = 3; coarse = 1'b0;
            @(posedge clk); #0.8;
            sense = 1'b1;
            ts = $realtime;
            e0 = next_edge(ts) + T;
            #(e0 - $realtime + (k == 0 ? -0.05 : (k == 1 ? 0.05 : 0.0)));
            dly = 2; wid = 6; coarse = (k != 1);
            if (k == 0) event_check(2, 6, 1'b1, ts, -100.0, "codes changed before E0", 1'b0, 1'b0, ok);
            if (k == 1) event_check(5, 6, 1'b0, ts, -100.0, "codes changed after E0", 1'b0, 1'b0, ok);
            if (k == 2) begin
                // at E0: dly 5 or 2, wid 3 or 6 (6 if the rise comes later),
                // step fine or coarse: only the bound and the return are checked
                lim = 2 * T + 64 * 8 * T;
                wait (mr === 1'b1);
                #0.3 sense = 1'b0;
                wait_rch(1'b0, lim, ok);
                check(ok && rch_f - ts <= lim, "codes changed at E0: hold-off not ended within the bound");
                check((near(rch_r, e0 + 5 * T) || near(rch_r, e0 + 2 * T) || near(rch_r, e0 + 5 * 8 * T) || near(rch_r, e0 + 2 * 8 * T)),
                      $sformatf("codes changed at E0: rch rises at %0.3f, at none of the codes' times", rch_r));
            end
            wait_armed(100 * T, ok);
            check(ok, "codes changed around E0: not re-armed");
            event_armed(2, 6, (k != 1), 0.8, "codes changed around E0, next event");
        end

        // ---------------- random codes, ranges, phases and changes ----------------
        for (i = 0; i < 80; i++) begin
            d  = $urandom(seed) % 32; seed = seed + 1;
            w  = $urandom(seed) % 32; seed = seed + 1;
            c  = ($urandom(seed) % 4) == 0; seed = seed + 1;
            ph = 0.01 + ($urandom(seed) % 1000) * 0.00198; seed = seed + 1;
            d2 = $urandom(seed) % 32; seed = seed + 1;
            w2 = $urandom(seed) % 32; seed = seed + 1;
            c2 = $urandom(seed) % 2; seed = seed + 1;
            // the change comes tc ns after E0, 0.37 ns off an edge
            tc = (($urandom(seed) % 40) * T + 0.37) * (c ? 4 : 1); seed = seed + 1;
            dly = d; wid = w; coarse = c;
            @(posedge clk); #(ph);
            ts = $realtime;
            sense = 1'b1;
            e0 = next_edge(ts) + T;
            rise = e0 + d * (c ? 8 * T : T);
            wr = (e0 + tc < rise) ? w2 : w;      // the width code when rch rises
            fork
                event_check(d, wr, c, ts, -100.0, $sformatf("random %0d d%0dw%0d%s", i, d, w, c ? "c" : "f"),
                            1'b0, 1'b1, ok);
                begin #(e0 - ts + tc); dly = d2; wid = w2; coarse = c2; end
            join
            if (!ok) sense = 1'b0;
            wait_armed(70 * 8 * T, ok);
            check(ok, $sformatf("random %0d: not re-armed", i));
            if (i % 8 == 7) event_armed(d2, w2, c2, ph, $sformatf("random %0d, next event", i));
        end

        // ---------------- reset in every state ----------------
        // Asserted every 0.7 ns from 0.1 ns after onset until past the
        // hold-off's end: synchroniser, E0, delay phase, rch rise and mr, width
        // phase, end and the clock after it (fine d3w3: 18 ns, fine d0w2, coarse
        // d1w1: 36 ns), at phases that walk round the clock; released with
        // sense low, and with sense high at every third.
        for (k = 0; k < 22; k++)
            reset_during(3, 3, 1'b0, 0.1 + 0.7 * k, (k % 3) == 2, $sformatf("reset %0.1f ns into fine d3w3", 0.1 + 0.7 * k));
        for (k = 0; k < 14; k++)
            reset_during(0, 2, 1'b0, 0.1 + 0.7 * k, (k % 3) == 2, $sformatf("reset %0.1f ns into fine d0w2", 0.1 + 0.7 * k));
        for (k = 0; k < 28; k++)
            reset_during(1, 1, 1'b1, 0.1 + 1.45 * k, (k % 3) == 2, $sformatf("reset %0.2f ns into coarse d1w1", 0.1 + 1.45 * k));
        // in idle (armed), released with sense low and high
        rst_n = 1'b0;
        #(4 * T);
        rcheck(dut.busy === 1'b0 && rch === 1'b0, "reset in idle: state not clear");
        release_and_recover(1.3, 1'b0, "reset in idle");
        rst_n = 1'b0;
        #0.4 sense = 1'b1;
        #(4 * T);
        dly = 4; wid = 1; coarse = 1'b0;
        release_and_recover(0.9, 1'b1, "reset in idle, photon during reset");

        // Clock stopped across the release: reset holds until the clock runs.
        clk_run = 1'b0;
        #(2 * T);
        rst_n = 1'b0;
        #(5 * T);
        rst_n = 1'b1;
        #(5 * T);
        rcheck(dead === 1'b1 && rch === 1'b0 && mr === 1'b0,
               "clock stopped: a release without a clock must keep the reset state");
        clk_run = 1'b1;
        wait_armed(20 * T, ok);
        rcheck(ok, "clock stopped across the release: not armed once the clock runs");
        event_armed(4, 1, 1'b0, 1.1, "after the stopped-clock release");

        // ---------------- every state goes back to IDLE ----------------
        // Random values in every flop (sense low, clock running, between
        // edges; armed_q only as below), for any codes. Each state must reach
        // IDLE within the bound; a coarse event then puts the prescaler's
        // phase right, and the next fine and coarse events must be exact.
        for (i = 0; i < 64; i++) begin
            @(posedge clk); #0.9;
            `DEPOSIT(dut.c,      5'($urandom(seed))) seed = seed + 1;   // and the counter's flags and load choice
            `DEPOSIT(dut.hitn,   1'($urandom(seed))) seed = seed + 1;
            `DEPOSIT(dut.z3n,    1'($urandom(seed))) seed = seed + 1;
            `DEPOSIT(dut.uwn,    1'($urandom(seed))) seed = seed + 1;
            `DEPOSIT(dut.busy,   1'($urandom(seed))) seed = seed + 1;
            `DEPOSIT(dut.busy_c, 1'($urandom(seed))) seed = seed + 1;
            `DEPOSIT(dut.rch,    1'($urandom(seed))) seed = seed + 1;
            `DEPOSIT(dut.pen,    1'($urandom(seed))) seed = seed + 1;
            `DEPOSIT(dut.pre,    3'($urandom(seed))) seed = seed + 1;
            `DEPOSIT(dut.p7,     1'($urandom(seed))) seed = seed + 1;
            `DEPOSIT(dut.s1,     1'($urandom(seed))) seed = seed + 1;
            `DEPOSIT(dut.s2n,    1'($urandom(seed))) seed = seed + 1;
            `DEPOSIT(dut.mr,     1'($urandom(seed)) & dut.rch) seed = seed + 1;
            // armed_q set with busy, rch or pen set would close the gate on a
            // running hold-off (no edge, no recovery until the next input): a
            // state that only an upset of armed_q reaches; it is left out.
            `DEPOSIT(dut.armed_q, 1'($urandom(seed)) & ~(dut.busy | dut.rch | dut.pen)) seed = seed + 1;
            dly = $urandom(seed) % 32; seed = seed + 1;
            wid = $urandom(seed) % 32; seed = seed + 1;
            coarse = $urandom(seed) % 2; seed = seed + 1;
            lim = 2 * T + 64 * 8 * T + 4 * T;
            t0 = $realtime;
            st = $sformatf("c %0d hitn %b busy %b busy_c %b rch %b pen %b pre %0d p7 %b s1 %b s2n %b mr %b armed_q %b, codes d%0dw%0d%s",
                           dut.c, dut.hitn, dut.busy, dut.busy_c, dut.rch, dut.pen, dut.pre, dut.p7, dut.s1, dut.s2n,
                           dut.mr, dut.armed_q, dly, wid, coarse ? "c" : "f");
            wait_armed(lim, ok);
            if (!ok) begin
                // the gate closed on a busy state: an avalanche wakes it
                // (sense high until the recharge switch turns on)
                sense = 1'b1;
                t0 = $realtime;
                while (mr !== 1'b1 && $realtime - t0 < lim) #0.05;
                #0.3 sense = 1'b0;
                wait_armed(lim, ok);
            end
            check(ok, $sformatf("deposited state %0d (%s): not back to IDLE within the bound", i, st));
            // A deposited prescaler phase is put right by the end of the next
            // coarse hold-off (it ends on a step edge, where pre wraps to 0):
            // one coarse event, held to the bound only, then pre must be 0.
            dly = 1; wid = 1; coarse = 1'b1;
            @(posedge clk); #0.6;
            ts = $realtime;
            sense = 1'b1;
            while (mr !== 1'b1 && $realtime - ts < lim) #0.05;
            #0.3 sense = 1'b0;
            wait_rch(1'b0, lim, ok);
            check(ok && rch_f - ts <= lim, $sformatf("deposited state %0d: the coarse event after it is not within the bound", i));
            wait_armed(lim, ok);
            check(ok && dut.pre === 3'd0 && dut.p7 === 1'b0,
                  $sformatf("deposited state %0d: prescaler at %0d after a coarse event", i, dut.pre));
            event_armed(4, 1, 1'b0, 0.6, $sformatf("deposited state %0d, next fine event", i));
            event_armed(1, 1, 1'b1, 0.6, $sformatf("deposited state %0d, next coarse event", i));
        end


        // ---------------- force-off ----------------
        // Held and idle at 8 phases of each edge of `off`.
        for (i = 0; i < 8; i++) begin
            off_rise(0.1 + 0.25 * i, $sformatf("off idle, rise phase %0.2f", 0.1 + 0.25 * i), tc);
            held_quiet(20, $sformatf("off idle, phase %0.2f", 0.1 + 0.25 * i));
            off_fall(1.85 - 0.25 * i, 1'b1, $sformatf("off idle, fall phase %0.2f", 1.85 - 0.25 * i));
        end
        // `off` at every phase of an event (fine d4w1, onset 0.45 ns after an
        // edge, E0 2T later at the second edge, rch 4T after E0): at onset,
        // before and at E0, in the hold-off, just before and at the rch rise,
        // under mr, at and after the event's end; each held 30 ns (past the
        // event) or 3 ns (falling inside it).
        for (i = 0; i < 14; i++) begin
            ph = 0.1 + 0.9 * i;
            off_in_event(ph, 30.0, $sformatf("off %0.2f ns into an event, 30 ns", ph));
            if (ph + 6.0 < 11.0) off_in_event(ph, 6.0, $sformatf("off %0.2f ns into an event, 6 ns", ph));
        end
        // A photon between G1 and G2 of `off`, at dly 0 and 4: taken (its
        // E0 comes after hold has risen), its row pulse runs to its end, its
        // recharge waits for `off` to fall (the mr check above).
        for (i = 0; i < 4; i++) begin
            dly = (i % 2) ? 4 : 0; wid = 1; coarse = 1'b0;
            @(posedge clk); #(0.3 + 0.4 * i);
            k = n_dead;
            off = 1'b1;
            #(next_edge($realtime) - $realtime + 0.2 + 0.4 * i);   // G1 + 0.2 to 1.4 ns
            photon();
            #(40 * T);
            check(n_dead == k + 1 && dead === 1'b0,
                  $sformatf("photon between G1 and G2, dly %0d: %0d row pulses, not one, or the row high", dly, n_dead - k));
            off_fall(0.7, 1'b1, $sformatf("photon between G1 and G2, dly %0d, fall", dly));
        end

        // Reset wins: `off` high through reset holds MQ on (hold), and a
        // release with `off` high leaves the channel held; then the fall.
        @(posedge clk); #0.3;
        off = 1'b1;
        #(0.2) rst_n = 1'b0;
        #(4 * T);
        rcheck(hold === 1'b1, "off high in reset: hold low");
        @(posedge clk); #0.7 rst_n = 1'b1;
        #(6 * T);
        rcheck(hold === 1'b1 && dead === 1'b0, "released with off high: not held (hold low) or the row high");
        held_quiet(20, "off through reset");
        off_fall(0.9, 1'b1, "off through reset, fall");
        // `off` falling in reset: hold falls with it (the anode stays up,
        // held by the quench loop), and the release runs the reset's
        // recharge and arms the channel, with no hold-off and no row pulse of
        // its own.
        @(posedge clk); #0.3 off = 1'b1;
        #(6 * T);
        rst_n = 1'b0;
        #(3 * T) off = 1'b0;
        #(3 * T);
        release_and_recover(0.5, 1'b0, "off fell in reset");

        // Short `off` pulses (0.3 to 3.8 ns) at several phases: the channel
        // may take or ignore them, but must not lock up: armed again, and the
        // next event exact.
        for (i = 0; i < 16; i++) begin
            @(posedge clk); #(0.05 + 0.12 * i);
            off = 1'b1;
            #(0.3 + 0.23 * i);
            off = 1'b0;
            wait_armed(80 * T, ok);
            check(ok, $sformatf("short off pulse %0d: not armed", i));
            event_armed(4, 1, 1'b0, 0.95, $sformatf("short off pulse %0d, next event", i));
        end

        // Random: `off` toggled at random in random states (codes, ranges,
        // photons at random), fixed seed. No row rise while `off` has been
        // high for two edges (a count while held), none from `off`'s fall to
        // its G2 + 2T unless a photon came then, and the channel must arm
        // with `off` low and count the next event exactly (no lock-up).
        for (i = 0; i < 400; i++) begin
            dly = $urandom(seed) % 8; seed = seed + 1;
            wid = $urandom(seed) % 4; seed = seed + 1;
            coarse = ($urandom(seed) % 8) == 0; seed = seed + 1;
            #(0.05 + ($urandom(seed) % 4000) / 1000.0); seed = seed + 1;
            if (($urandom(seed) % 3) == 0) photon(); seed = seed + 1;
            #(($urandom(seed) % 20000) / 1000.0); seed = seed + 1;
            off = ~off;
            tc = $realtime;
            k = n_dead;
            if (off) begin
                // held: wait, with photons, and no row rise after G2
                #(next_edge(tc) + T - $realtime + 0.01);
                k = n_dead;
                for (int j = 0; j < 10; j++) begin
                    #(($urandom(seed) % 5000) / 1000.0 + 0.1); seed = seed + 1;
                    photon();
                end
                // an event under way when off rose may still end (its row
                // rose before); no new rise while held
                check(n_dead == k, $sformatf("random off %0d: the row rose %0d times while held", i, n_dead - k));
            end else begin
                // no photon until G2 + 2T: the held anode must not count
                #(next_edge(tc) + 3 * T - $realtime + 0.01);
                if (dut.busy !== 1'b1)
                    check(n_dead == k, $sformatf("random off %0d: the row rose after off fell, with no photon", i));
            end
        end
        off = 1'b0;
        dly = 4; wid = 1; coarse = 1'b0;
        wait_armed(600 * T, ok);
        check(ok, "random off: not armed at the end (lock-up)");
        event_armed(4, 1, 1'b0, 0.35, "random off, next event");

        // Idle again.
        g0 = gated_edges();
        #(100 * T);
        check(gated_edges() == g0, "a gated clock runs in idle (end)");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("reset_failures = %0d", reset_failures);
        $finish;
    end

    // Bound on the whole run (events are bounded; this catches a hang).
    initial begin
        #3000000;
        $display("FAIL: bench timed out");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures + 1);
        $display("reset_failures = %0d", reset_failures);
        $finish;
    end

endmodule
