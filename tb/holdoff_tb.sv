// holdoff_tb: directed self-checking bench of rtl/holdoff.sv (Icarus, zero
// delay, with the kit's dlclkp model compiled in -DFUNCTIONAL).
//
// The clock has period T = 2 ns (first rising edge at 1 ns). For an
// avalanche whose sense rises at ts (off an edge), the first gated edge e1 is
// the first rising edge after ts and E0 = e1 + T. With S the step (T fine, 8T
// coarse), D = max(dly,1) and W = max(wid,1):
//   rch rises at E0 + D*S and falls at E0 + (D+W)*S; mr is high for one clock
//   from the rch rise; dead rises at ts and falls with rch; the next event can
//   raise dead no sooner than one clock after that.
// Prints one line per failure, then checks, failures and reset_failures.

`timescale 1ns / 1ps

module holdoff_tb;

    localparam real T   = 2.0;     // clock period, ns
    localparam real EPS = 0.001;   // time match tolerance, ns

    logic       clk = 1'b0, clk_run = 1'b1;
    logic       rst_n = 1'b1, sense = 1'b0, coarse = 1'b0;
    logic [4:0] dly = 5'd0, wid = 5'd0;
    wire        rch, mr, dead;

    holdoff dut (
        .clk (clk), .rst_n (rst_n), .sense (sense), .dly (dly), .wid (wid),
        .coarse (coarse), .rch (rch), .mr (mr), .dead (dead)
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
    // last rising edge; the grid is taken from that edge, so a stopped and
    // restarted clock is followed).
    real clk_last_r = 0.0;
    always @(posedge clk) clk_last_r = $realtime;

    function automatic real next_edge(input real t);
        integer k;
        k = $rtoi($floor((t - clk_last_r) / T)) + 1;
        return clk_last_r + k * T;
    endfunction

    // ------------------------------------------------------------------
    // Edge recorders
    // ------------------------------------------------------------------
    real    rch_r, rch_f, mr_r, mr_f, dead_r, dead_f;
    integer n_rch = 0, n_dead = 0, n_gclk = 0, n_cclk = 0, n_pclk = 0;

    always @(posedge rch)  begin rch_r  = $realtime; n_rch++;  end
    always @(negedge rch)  rch_f  = $realtime;
    always @(posedge mr)   mr_r   = $realtime;
    always @(negedge mr)   mr_f   = $realtime;
    always @(posedge dead) begin dead_r = $realtime; n_dead++; end
    always @(negedge dead) dead_f = $realtime;
    always @(posedge dut.gclk) n_gclk++;
    always @(posedge dut.cclk) n_cclk++;
    always @(posedge dut.pclk) n_pclk++;

    // In reset, rch and mr stay low and dead high (checked every 0.25 ns and
    // just after each reset assertion).
    always begin
        #0.25;
        if (!rst_n) rcheck(!rch && !mr && dead, "rch/mr high or dead low in reset");
    end
    always @(negedge rst_n) begin
        #0.001;
        rcheck(!rch && !mr && dead, "rch/mr not cleared at once by reset assertion");
    end

    // Waits (bounded) for a signal value; returns 0 on timeout.
    task automatic wait_rch(input bit v, input real limit, output bit ok);
        real t0;
        t0 = $realtime;
        ok = 0;
        while ($realtime - t0 < limit) begin
            if (rch === v) begin ok = 1; return; end
            #0.05;
        end
    endtask

    // Waits until the channel is armed: dead low and gclk stopped.
    task automatic wait_armed(output bit ok);
        integer i;
        ok = 0;
        for (i = 0; i < 200; i++) begin
            #(T);
            if (dead === 1'b0 && dut.armed_q === 1'b1 && sense === 1'b0) begin ok = 1; return; end
        end
    endtask

    // ------------------------------------------------------------------
    // One avalanche. Sense rises `phase` ns after a rising edge; it falls
    // 0.3 ns after mr rises (the recharge), unless hold_sense is set.
    // Returns the expected rch fall time. Checks E0, rise, fall, mr, dead.
    // ------------------------------------------------------------------
    real ts_last, e0_last;

    task automatic one_event(input int d, input int w, input bit c, input real phase,
                             input string tag, input bit hold_sense = 0);
        real    ts, e0, step, rise, fall;
        integer dd, ww, c0, p0;
        bit     ok;
        dd   = (d == 0) ? 1 : d;
        ww   = (w == 0) ? 1 : w;
        step = c ? 8 * T : T;
        @(posedge clk);
        #(phase);
        ts = $realtime;
        sense = 1'b1;
        e0 = next_edge(ts) + T;
        ts_last = ts;
        e0_last = e0;
        rise = e0 + dd * step;
        fall = rise + ww * step;
        c0 = n_cclk;
        p0 = n_pclk;
        #0.001;
        check(dead === 1'b1, {tag, ": dead does not rise at onset"});
        wait_rch(1'b1, (dd + 2) * step + 3 * T, ok);
        check(ok, {tag, ": rch never rises"});
        if (!ok) return;
        check(near(rch_r, rise), $sformatf("%s: rch rises at %0.3f, expected E0 + %0d steps = %0.3f (E0 %0.3f, sense %0.3f)",
              tag, rch_r, dd, rise, e0, ts));
        check(rch_r - ts > T + dd * step - EPS && rch_r - ts <= 2 * T + dd * step + EPS,
              $sformatf("%s: sense to E0 = %0.3f ns, not in (T, 2T]", tag, rch_r - dd * step - ts));
        check(near(mr_r, rch_r), {tag, ": mr does not rise with rch"});
        check(dead === 1'b1, {tag, ": dead low during the hold-off"});
        #0.3;
        if (!hold_sense) sense = 1'b0;
        wait_rch(1'b0, ww * step + 2 * T, ok);
        check(ok, {tag, ": rch never falls"});
        if (!ok) return;
        check(near(rch_f, fall), $sformatf("%s: rch falls at %0.3f, expected rise + %0d steps = %0.3f",
              tag, rch_f, ww, fall));
        check(near(mr_f, mr_r + T), $sformatf("%s: mr lasts %0.3f ns, not one clock", tag, mr_f - mr_r));
        #0.001;
        check(near(dead_f, rch_f) && (dead === 1'b0 || hold_sense),
              $sformatf("%s: dead falls at %0.3f, not with rch at %0.3f", tag, dead_f, rch_f));
        check(near(dead_r, ts), $sformatf("%s: dead rose at %0.3f, not at onset %0.3f", tag, dead_r, ts));
        check(n_cclk - c0 == 1, $sformatf("%s: codes sampled %0d times", tag, n_cclk - c0));
        if (!c) check(n_pclk == p0, {tag, ": prescaler clocked in the fine range"});
        else    check(n_pclk - p0 == 8 * (dd + ww), $sformatf("%s: prescaler clocked %0d times", tag, n_pclk - p0));
    endtask

    // ------------------------------------------------------------------
    // Reset helpers
    // ------------------------------------------------------------------
    task automatic do_reset;
        rst_n = 1'b0;
        #(5 * T + 0.4);
        rst_n = 1'b1;
    endtask

    // ------------------------------------------------------------------
    // Directed sequence
    // ------------------------------------------------------------------
    integer i, g0, seed, nr;
    bit     ok;
    real    t0, rel, e0x;
    integer codes[10][2] = '{'{0, 0}, '{0, 1}, '{4, 1}, '{31, 1}, '{31, 31},
                             '{1, 0}, '{9, 1}, '{2, 3}, '{16, 15}, '{15, 16}};

    initial begin
        seed = 20261222;
        // Power-up reset (asserted at 0.05 ns: the flops start unknown), sense
        // low: the channel arms and the clock stops.
        #0.05 rst_n = 1'b0;
        #(3.25);
        rst_n = 1'b1;
        wait_armed(ok);
        rcheck(ok, "not armed after the power-up reset");

        // Idle: gclk, cclk and pclk stand still while armed.
        g0 = n_gclk + n_cclk + n_pclk;
        #(100 * T);
        check(n_gclk + n_cclk + n_pclk == g0, "a gated clock toggles in idle");
        check(dead === 1'b0, "dead high in idle");

        // Dead time in steps, both ranges, at several event phases.
        for (i = 0; i < 10; i++) begin
            dly = codes[i][0]; wid = codes[i][1];
            coarse = 1'b0;
            one_event(codes[i][0], codes[i][1], 1'b0, 0.3 + 0.17 * i,
                      $sformatf("fine d%0dw%0d", codes[i][0], codes[i][1]));
            wait_armed(ok);
            check(ok, "not re-armed after a fine event");
            coarse = 1'b1;
            one_event(codes[i][0], codes[i][1], 1'b1, 1.7 - 0.13 * i,
                      $sformatf("coarse d%0dw%0d", codes[i][0], codes[i][1]));
            wait_armed(ok);
            check(ok, "not re-armed after a coarse event");
        end

        // Phases across the whole period (both sides of the capture edge).
        coarse = 1'b0; dly = 5'd4; wid = 5'd1;
        for (i = 0; i < 16; i++) begin
            one_event(4, 1, 1'b0, 0.01 + i * 0.1249, $sformatf("phase %0d d4w1", i));
            wait_armed(ok);
        end

        // Back-to-back: a new avalanche just after rch falls. dead must stay
        // low one clock, then the event is counted with its own hold-off.
        dly = 5'd4; wid = 5'd1;
        one_event(4, 1, 1'b0, 0.5, "b2b first");
        #0.1;
        sense = 1'b1;
        nr = n_rch;
        #(T + 0.2);
        check(near(dead_r - dead_f, T), $sformatf("b2b: dead low for %0.3f ns, not one clock", dead_r - dead_f));
        wait_rch(1'b1, 12 * T, ok);
        check(ok && n_rch == nr + 1, "b2b: the second avalanche gets no hold-off");
        check(near(rch_r, dead_f + T + T + 4 * T), $sformatf("b2b: second rch at %0.3f, expected %0.3f", rch_r, dead_f + 6 * T));
        #0.3 sense = 1'b0;
        wait_rch(1'b0, 4 * T, ok);
        wait_armed(ok);
        check(ok, "b2b: not re-armed");

        // A second avalanche during rch (after mr): held off, counted after rch.
        dly = 5'd3; wid = 5'd4;
        nr = n_rch;
        @(posedge clk); #0.6;
        sense = 1'b1;
        wait (mr === 1'b1);
        #0.3 sense = 1'b0;
        wait (mr === 1'b0);
        #0.7 sense = 1'b1;           // avalanche in the rest of rch
        wait_rch(1'b0, 8 * T, ok);
        #0.001;
        check(dead === 1'b0, "late avalanche: dead does not fall with rch");
        #(T + 0.1);
        check(dead === 1'b1, "late avalanche: dead not high again one clock after rch");
        check(near(dead_r - dead_f, T), $sformatf("late avalanche: dead low gap %0.3f ns", dead_r - dead_f));
        wait_rch(1'b1, 10 * T, ok);
        check(ok && n_rch == nr + 2, "late avalanche: not counted after rch");
        check(near(rch_r, rch_f + 2 * T + 3 * T), $sformatf("late avalanche: new rch at %0.3f, expected %0.3f",
              rch_r, rch_f + 5 * T));
        #0.3 sense = 1'b0;
        wait_rch(1'b0, 10 * T, ok);
        wait_armed(ok);
        check(ok, "late avalanche: not re-armed");

        // A sense held high through the whole hold-off is a new event after it.
        nr = n_rch;
        dly = 5'd2; wid = 5'd2;
        one_event(2, 2, 1'b0, 0.9, "held sense", 1'b1);
        wait_rch(1'b1, 10 * T, ok);
        check(ok && n_rch == nr + 2, "held sense: not a new event after rch");
        #0.3 sense = 1'b0;
        wait_rch(1'b0, 10 * T, ok);
        wait_armed(ok);

        // Codes changed during a dead time act at the next event.
        dly = 5'd6; wid = 5'd2; coarse = 1'b0;
        fork
            one_event(6, 2, 1'b0, 0.4, "code change, this event");
            begin wait (dut.busy === 1'b1); #(3 * T); dly = 5'd11; wid = 5'd3; coarse = 1'b1; end
        join
        wait_armed(ok);
        one_event(11, 3, 1'b1, 0.4, "code change, next event");
        wait_armed(ok);

        // Random codes, ranges and phases; codes also changed mid dead time.
        for (i = 0; i < 60; i++) begin
            integer d, w, c;
            real ph;
            d  = $urandom(seed) % 32; seed = seed + 1;
            w  = $urandom(seed) % 32; seed = seed + 1;
            c  = ($urandom(seed) % 4) == 0; seed = seed + 1;
            ph = 0.01 + ($urandom(seed) % 1000) * 0.00198; seed = seed + 1;
            dly = d; wid = w; coarse = c;
            fork
                one_event(d, w, c, ph, $sformatf("random %0d d%0dw%0d%s", i, d, w, c ? "c" : "f"));
                begin
                    // after E0 (busy set), at a random point of the dead time
                    wait (dut.busy === 1'b1);
                    #(0.5 + (i % 7) * 0.9);
                    dly = ~d; wid = ~w; coarse = ~c;
                end
            join
            wait_armed(ok);
            check(ok, "random: not re-armed");
        end
        coarse = 1'b0;

        // ---------------- Reset ----------------
        // Asserted mid dead time (delay phase), then released with sense low.
        dly = 5'd31; wid = 5'd31; coarse = 1'b1;
        @(posedge clk); #0.5 sense = 1'b1;
        #(40 * T);
        rcheck(dead === 1'b1 && rch === 1'b0, "reset test: no hold-off running before the reset");
        rst_n = 1'b0;
        #0.3 sense = 1'b0;
        #(10 * T);
        rcheck(n_gclk > 0 && dut.gclk !== 1'bx, "gclk x in reset");
        g0 = n_gclk;
        #(4 * T);
        rcheck(n_gclk - g0 >= 3, "gclk does not run in reset");
        @(posedge clk); #0.7 rst_n = 1'b1;
        rel = $realtime;
        #(2 * T + 0.2);    // rsync2 set at the second edge after release
        rcheck(dead === 1'b0, "release with sense low: dead still high two clocks after release");
        wait_armed(ok);
        rcheck(ok, "release with sense low: not armed");
        g0 = n_gclk;
        #(20 * T);
        rcheck(n_gclk == g0, "release with sense low: the gate does not close");

        // Asserted while rch is high: rch and mr drop at once.
        dly = 5'd2; wid = 5'd20; coarse = 1'b0;
        @(posedge clk); #0.5 sense = 1'b1;
        wait (mr === 1'b1);
        #0.2 rst_n = 1'b0;
        #0.001;
        rcheck(rch === 1'b0 && mr === 1'b0 && dead === 1'b1, "reset during mr: rch/mr not off at once");
        // A photon during reset: sense stays high across the release.
        #(10 * T);
        @(posedge clk); #0.9 rst_n = 1'b1;
        rel = $realtime;
        nr = n_rch;
        // Release at e1 - 0.9 + ... : rsync2 at the 2nd edge, s1 at the 3rd,
        // E0 at the 4th, rch 2 fine steps later.
        e0x = next_edge(rel) + 3 * T;
        wait_rch(1'b1, 20 * T, ok);
        rcheck(ok && n_rch == nr + 1, "release with sense high: no hold-off");
        rcheck(near(rch_r, e0x + 2 * T), $sformatf("release with sense high: rch at %0.3f, expected %0.3f",
               rch_r, e0x + 2 * T));
        rcheck(dead === 1'b1, "release with sense high: dead low during the hold-off");
        #0.3 sense = 1'b0;
        wait_rch(1'b0, 30 * T, ok);
        wait_armed(ok);
        rcheck(ok, "release with sense high: not armed after the hold-off");

        // Clock stopped across the release: reset holds until the clock runs.
        clk_run = 1'b0;
        #(2 * T);
        rst_n = 1'b0;
        #(5 * T);
        rst_n = 1'b1;
        #(5 * T);
        rcheck(dead === 1'b1 && rch === 1'b0 && mr === 1'b0,
               "clock stopped: release without a clock must keep the reset state");
        clk_run = 1'b1;
        wait_armed(ok);
        rcheck(ok, "clock stopped across release: not armed once the clock runs");

        // Still counting after all that.
        dly = 5'd4; wid = 5'd1; coarse = 1'b0;
        one_event(4, 1, 1'b0, 1.1, "after reset tests");
        wait_armed(ok);

        // Idle again.
        g0 = n_gclk + n_cclk + n_pclk;
        #(100 * T);
        check(n_gclk + n_cclk + n_pclk == g0, "a gated clock toggles in idle (end)");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("reset_failures = %0d", reset_failures);
        $finish;
    end

    // Bound on the whole run (events are bounded; this catches a hang).
    initial begin
        #2000000;
        $display("FAIL: bench timed out");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures + 1);
        $display("reset_failures = %0d", reset_failures);
        $finish;
    end

endmodule
