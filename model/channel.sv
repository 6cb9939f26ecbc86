// channel_model: real-number system model of one klaxon-quench channel.
//
// The hold-off logic is rtl/holdoff.sv itself, unchanged, run with the kit's
// functional cell models (zero delay). Around it, the SPAD and the analog
// front end are a few times from the corner table (model/params.csv, written
// by model/characterise.py from transistor runs of the whole channel; passed
// in as plusargs by model/run.py). All times in ns; E_mr is the clock edge
// at which `mr` rises, E_rch the one at which `rch` falls.
//
//   clock         rising edges at  clk_phase + k tclk
//   onset         t_onset     = t_photon + onset_ns, if the SPAD is live and
//                               not already fired (else the photon is lost)
//   live          the SPAD is live from  E_mr + live_ns  on (the anode is
//                               below the level where an avalanche sustains
//                               itself: excess 0.185 V, design review R9)
//   sense         rises at    t_onset + capture_ns  (R8: the capture offset,
//                               so that an onset on the transistors' capture
//                               boundary reaches the logic at a clock edge);
//                 an avalanche while mr is high is quenched only once mr has
//                 fallen: sense rises at  mr's fall + capture_ns;
//                 falls at    E_mr + sense_fall_ns,  unless the SPAD has
//                               fired again by then (it stays high)
//   re-armed      t_rearmed   = max(E_rch + rearm_ns, E_mr + recharge_ns)
//                               (S2: clock tree, clock-to-Q, dead gate, row
//                               driver and MR's gate after the edge)
//   dead time     t_rearmed - t_start,  t_start = max(t_onset, the previous
//                               event's or off-recharge's t_rearmed) (an
//                               avalanche that began in the previous dead
//                               time starts its event when that one re-arms,
//                               as meas/train.py)
//
// Force-off (the channel's architecture, section "Force-off input `off`
// (stage 5)"): `off` drives the logic's input; its output hold drives the
// SPAD. H_up is the time at which held = hold & ~mr rises (hold high and
// no mr: MQ holds the anode at VDD).
//   held          from H_up until the next rise of mr: the SPAD is below
//                               breakdown (not live: a photon is lost, no
//                               avalanche), as after an avalanche
//   sense         rises at    H_up + hold_sense_ns  (the anode rising past
//                               V_TH+ under MQ), unless mr has risen since;
//                               hold_sense_ns is NOT characterised (HOLD_SENSE_NS
//                               by default, or +hold_sense_ns): while held the
//                               logic masks sense, so it only decides when the
//                               clock gate shuts, and no compared figure
//                               depends on it (tests/test_model.py runs
//                               model/agree.py's plan at two values)
//   off-recharge  `off` fallen: the logic raises mr with hold's fall, and
//                               no rch (E_mr as for an event): live from
//                               E_mr + live_ns, sense falls at
//                               E_mr + sense_fall_ns, re-armed at
//                               t_rearmed = E_mr + recharge_ns
//                 onsets not taken by an event by then were masked by the
//                               logic (avalanches between `off`'s rise and
//                               hold): they are dropped, as `masked`
//
// Reset (rtl/holdoff.sv, its reset paragraph): inside the logic reset acts as
// `off` while the port hold follows `off` alone, so an avalanche in reset is
// quenched and held (fired) and the release with `off` low runs the same
// recharge as an `off` fall, with no event and no row pulse:
//   reset-recharge  the first mr with no rch after a release, with no `off`
//                               fall since it: as an off-recharge (live,
//                               sense, re-armed from its E_mr), counted as
//                               `reset_recharges`; the onsets queued in
//                               reset are dropped, as `reset_lost`
//
// Each event of the logic (a fall of rch) takes the oldest onset not yet
// taken. The row (`dead`) is counted at its rising edges after the first
// re-arm that follows reset.
//
// Stimulus (+stim=FILE): one item a line, in time order, times in ns:
//   r T LEVEL              rst_n
//   c T COARSE DLY WID     codes
//   o T LEVEL              off (LEVEL 0 or 1)
//   p T                    photon
//   e T                    end of the run
// Outputs: figures on stdout as `name = value`; with +events=FILE one line
// per event: onset start E_mr E_rch rearmed (ns; E_mr nan when the event's
// mr was withheld because hold was set); with +offs=FILE one line
// per off-recharge: `off`'s fall, E_mr, rearmed (ns).
//
// The bench clock may stop while the logic is quiet (nothing but the clock
// gate's latch sees it: design review R1). An edge is quiet with sense ==
// off, hold == off, dead, rch and mr low and reset released. After
// QUIET_EDGES quiet edges, with the logic's own main-gate enable low
// (rtl/holdoff.sv's gate_en: then its gate passes no edge, so stopping the
// clock changes nothing), the clock stops low and starts again, on its own
// grid, when that enable rises or reset asserts. (Stopping on sense == off,
// the first cut, stopped the clock when an avalanche and `off` rising came
// within half a clock before the stop: the gate's term, sense | off while
// not held, was open, so the model lost an off-recharge; found by make
// countrate's gated case, 3 of 2000 held stretches at 50 Mc/s.) With
// +free_clock=1 it runs throughout (tests/test_model.py compares the two,
// also on a gated train).

`timescale 1ns / 1fs
`default_nettype none

module channel_model;

    // ------------------------------------------------------------------
    // Corner table and run options
    // ------------------------------------------------------------------
    real tclk, clk_phase, onset_ns, capture_ns, live_ns, sense_fall_ns, recharge_ns, rearm_ns;
    real hold_sense_ns;
    string stim_file, events_file, offs_file;
    // hold rising to sense rising: not characterised (no table figure, no
    // transistor run measures it); a guess of the anode's rise under MQ
    // past V_TH+ (cf. the block bench blockhold's hold -> anode time).
    localparam real HOLD_SENSE_NS = 1.0;
    real NAN;                  // an event's E_mr when its mr was withheld
    int free_clock = 0;
    localparam int QUIET_EDGES = 8;
    localparam real MIN_WIDTH = 1.0;   // row pulses and gaps under 1 ns would not count (meas/channel.py)
    bit configured = 1'b0;

    function automatic real need_real(input string name);
        real v;
        if (!$value$plusargs({name, "=%f"}, v)) begin
            $display("model/channel.sv: plusarg +%s is missing", name);
            $fatal(1);
        end
        return v;
    endfunction

    initial begin
        tclk          = need_real("tclk_ns");
        clk_phase     = need_real("clk_phase_ns");
        onset_ns      = need_real("onset_ns");
        capture_ns    = need_real("capture_ns");
        live_ns       = need_real("live_ns");
        sense_fall_ns = need_real("sense_fall_ns");
        recharge_ns   = need_real("recharge_ns");
        rearm_ns      = need_real("rearm_ns");
        if (!$value$plusargs("stim=%s", stim_file)) begin
            $display("model/channel.sv: plusarg +stim is missing");
            $fatal(1);
        end
        if (!$value$plusargs("events=%s", events_file)) events_file = "";
        if (!$value$plusargs("offs=%s", offs_file)) offs_file = "";
        if (!$value$plusargs("hold_sense_ns=%f", hold_sense_ns)) hold_sense_ns = HOLD_SENSE_NS;
        NAN = $bitstoreal(64'h7ff8000000000000);
        if (!$value$plusargs("free_clock=%d", free_clock)) free_clock = 0;
        configured = 1'b1;
    end

    // ------------------------------------------------------------------
    // The hold-off logic, unchanged
    // ------------------------------------------------------------------
    logic       clk = 1'b0, rst_n = 1'b0, sense = 1'b0, coarse = 1'b0, off = 1'b0;
    logic [4:0] dly = 5'd0, wid = 5'd0;
    wire        rch, mr, dead, hold;

    holdoff u_logic (
        .clk (clk), .rst_n (rst_n), .sense (sense), .dly (dly), .wid (wid),
        .coarse (coarse), .off (off), .rch (rch), .mr (mr), .dead (dead),
        .hold (hold)
    );

    // ------------------------------------------------------------------
    // Bench clock: edges at clk_phase + k tclk, stopped while quiet
    // ------------------------------------------------------------------
    int  quiet = 0;
    bit  stopped = 1'b0;

    function automatic real next_edge(input real now);
        real k;
        k = $floor((now - clk_phase) / tclk) + 1.0;
        return clk_phase + k * tclk;
    endfunction

    initial begin : clock
        real t;
        wait (configured);
        forever begin
            t = next_edge($realtime);
            #(t - $realtime) clk = 1'b1;
            #0;  // let the edge's flops settle before looking
            if ((sense ^ off) | (hold ^ off) | dead | rch | mr | ~rst_n) quiet = 0;
            else quiet = quiet + 1;
            #(tclk / 2.0) clk = 1'b0;
            if (!free_clock && quiet >= QUIET_EDGES && !u_logic.gate_en && rst_n) begin
                stopped = 1'b1;
                @(posedge u_logic.gate_en or negedge rst_n);
                stopped = 1'b0;
                quiet = 0;
            end
        end
    end

    // ------------------------------------------------------------------
    // SPAD and front end
    // ------------------------------------------------------------------
    bit  fired = 1'b0;         // the SPAD fired, or is held: the anode is high until mr
    bit  under_mr = 1'b0;      // it fired while mr was high
    real t_live = 0.0;         // the SPAD is live from here on
    real e_mr = 0.0, t_recharged = 0.0;
    real onsets[$];            // onsets not yet taken by the logic

    int  photons = 0, avalanches = 0, held_lost = 0;

    // held: hold high and mr low (a 1 ps inertial delay filters the zero-
    // time overlap when hold and mr change at one clock edge).
    wire #(0.001) held = hold & ~mr;

    task automatic photon;
        real now;
        now = $realtime;
        photons = photons + 1;
        if ((fired || held || now < t_live) && hold) held_lost = held_lost + 1;
        if (!fired && !held && now >= t_live) begin
            fired = 1'b1;
            avalanches = avalanches + 1;
            onsets.push_back(now + onset_ns);
            if (mr) under_mr = 1'b1;
            else sense <= #(onset_ns + capture_ns) 1'b1;
        end
    endtask

    always @(posedge mr) begin
        e_mr        = $realtime;
        fired       = 1'b0;
        t_live      = e_mr + live_ns;
        t_recharged = e_mr + recharge_ns;
    end

    always @(posedge mr) begin : sense_fall
        #(sense_fall_ns);
        if (!fired) sense = 1'b0;
    end

    // Held: below breakdown until the next mr; sense rises hold_sense_ns
    // after H_up unless mr has come in the meantime.
    always @(posedge held) begin : hold_on
        real e_mr_then;
        fired = 1'b1;
        e_mr_then = e_mr;
        #(hold_sense_ns);
        if (e_mr == e_mr_then) sense = 1'b1;
    end

    // The off-recharge: an mr with no rch. Half a clock after mr's edge
    // (the zero-delay logic has settled) rch tells it from an event's mr;
    // the onsets queued before that edge were masked (no event takes them).
    // The reset's recharge is the same mr, told from it by the release
    // (t_release) coming after the last `off` fall.
    int  off_recharges = 0, masked = 0, fd_offs = 0;
    int  reset_recharges = 0, reset_lost = 0;
    real t_off_fall = 0.0, sum_off_rearm = 0.0, last_rearmed = -1.0e9;
    real t_release = -1.0e9;

    always @(posedge mr) begin : off_recharge
        real e;
        int  queued;
        e = $realtime;
        queued = onsets.size();    // onsets before this mr (a photon after it may be live)
        #(tclk / 2.0);
        if (!rch) begin
            repeat (queued) void'(onsets.pop_front());
            if (e + recharge_ns > last_rearmed) last_rearmed = e + recharge_ns;
            if (t_release > t_off_fall) begin
                reset_recharges = reset_recharges + 1;
                reset_lost = reset_lost + queued;
                t_release = -1.0e9;          // one reset-recharge a release
            end else begin
                off_recharges = off_recharges + 1;
                masked = masked + queued;
                sum_off_rearm = sum_off_rearm + (e + recharge_ns - t_off_fall);
                if (fd_offs)
                    $fdisplay(fd_offs, "%.6f %.6f %.6f", t_off_fall, e, e + recharge_ns);
            end
        end
    end

    always @(negedge mr) begin
        if (under_mr) begin
            under_mr = 1'b0;
            sense   <= #(capture_ns) 1'b1;
        end
    end

    // ------------------------------------------------------------------
    // Events: dead times, and the row's count
    // ------------------------------------------------------------------
    int  events = 0, orphans = 0, fd_events = 0;
    real sum_dead = 0.0, min_dead = 1.0e9, max_dead = 0.0;

    bit  rch_high = 1'b0;      // rch has risen since the last event (X to 0 at start is none)

    real t_rch_rise = 0.0;     // its mr rises at the same edge, unless withheld (held)

    always @(posedge rch) begin
        rch_high = 1'b1;
        t_rch_rise = $realtime;
    end

    always @(negedge rch) if (rch_high) begin : event_end
        real onset, start, rearmed, d;
        rch_high = 1'b0;
        rearmed = $realtime + rearm_ns;
        if (t_recharged > rearmed) rearmed = t_recharged;
        if (onsets.size() == 0) begin
            orphans = orphans + 1;       // an event with no avalanche behind it
        end else begin
            onset = onsets.pop_front();
            start = (onset > last_rearmed) ? onset : last_rearmed;
            d = rearmed - start;
            events = events + 1;
            sum_dead = sum_dead + d;
            if (d < min_dead) min_dead = d;
            if (d > max_dead) max_dead = d;
            if (fd_events)
                $fdisplay(fd_events, "%.6f %.6f %.6f %.6f %.6f", onset, start,
                          (e_mr >= t_rch_rise) ? e_mr : NAN, $realtime, rearmed);
        end
        last_rearmed = rearmed;
    end

    // The row counts from its first fall after reset's release (dead is high
    // in reset); pulses or gaps under MIN_WIDTH are counted as glitches.
    bit  row_armed = 1'b0;
    int  counted = 0, row_glitches = 0;
    real row_rise = 0.0, row_fall = 0.0;

    always @(dead) begin
        if (!dead && rst_n && !row_armed) begin
            row_armed = 1'b1;
            row_fall = $realtime;
        end else if (row_armed) begin
            if (dead) begin
                counted = counted + 1;
                if ($realtime - row_fall < MIN_WIDTH) row_glitches = row_glitches + 1;
                row_rise = $realtime;
            end else begin
                if ($realtime - row_rise < MIN_WIDTH) row_glitches = row_glitches + 1;
                row_fall = $realtime;
            end
        end
    end

    // ------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------
    // An output file opened for writing; the run stops if it cannot be.
    function automatic int open_to_write(input string path);
        int fd;
        fd = $fopen(path, "w");
        if (fd == 0) begin
            $display("model/channel.sv: cannot write %s", path);
            $fatal(1);
        end
        return fd;
    endfunction

    initial begin : stimulus
        int fd, n, level, c, d, w;
        logic [7:0] kind;          // the line's letter
        real t;
        wait (configured);
        fd = $fopen(stim_file, "r");
        if (fd == 0) begin
            $display("model/channel.sv: cannot open %s", stim_file);
            $fatal(1);
        end
        if (events_file != "") fd_events = open_to_write(events_file);
        if (offs_file != "") fd_offs = open_to_write(offs_file);
        forever begin
            n = $fscanf(fd, " %c %f", kind, t);
            if (n != 2) begin
                $display("model/channel.sv: %s ends with no end line", stim_file);
                $fatal(1);
            end
            if (t < $realtime) begin
                $display("model/channel.sv: %s is not in time order at %f ns", stim_file, t);
                $fatal(1);
            end
            #(t - $realtime);
            case (kind)
                "p": photon();
                "r": begin
                    if ($fscanf(fd, "%d", level) != 1) $fatal(1, "bad reset line");
                    if (!rst_n && level[0]) t_release = t;
                    rst_n = level[0];
                end
                "c": begin
                    if ($fscanf(fd, "%d %d %d", c, d, w) != 3) $fatal(1, "bad code line");
                    coarse = c[0];
                    dly = d[4:0];
                    wid = w[4:0];
                end
                "o": begin
                    if ($fscanf(fd, "%d", level) != 1 || (level !== 0 && level !== 1)) begin
                        $display("model/channel.sv: bad off line at %f ns (o T LEVEL, LEVEL 0 or 1)", t);
                        $fatal(1);
                    end
                    if (off && !level[0]) t_off_fall = t;
                    off = level[0];
                end
                "e": break;
                default: begin
                    $display("model/channel.sv: unknown stimulus line '%c'", kind);
                    $fatal(1);
                end
            endcase
        end
        $fclose(fd);
        if (fd_events) $fclose(fd_events);
        if (fd_offs) $fclose(fd_offs);
        $display("photons = %0d", photons);
        $display("avalanches = %0d", avalanches);
        $display("events = %0d", events);
        $display("counted = %0d", counted);
        $display("pending = %0d", onsets.size());
        $display("orphan_events = %0d", orphans);
        $display("row_glitches = %0d", row_glitches);
        $display("held_lost = %0d", held_lost);
        $display("masked = %0d", masked);
        $display("off_recharges = %0d", off_recharges);
        $display("reset_recharges = %0d", reset_recharges);
        $display("reset_lost = %0d", reset_lost);
        $display("hold_sense_ns = %.6f", hold_sense_ns);
        if (off_recharges > 0)
            $display("mean_off_rearm_ns = %.6f", sum_off_rearm / off_recharges);
        $display("end_ns = %.6f", $realtime);
        $display("sum_dead_ns = %.6f", sum_dead);
        if (events > 0) begin
            $display("min_dead_ns = %.6f", min_dead);
            $display("max_dead_ns = %.6f", max_dead);
        end
        $finish;
    end

endmodule

`default_nettype wire
