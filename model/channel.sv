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
//                               event's t_rearmed) (an avalanche that began
//                               in the previous dead time starts its event
//                               when that one re-arms, as meas/train.py)
//
// Each event of the logic (a fall of rch) takes the oldest onset not yet
// taken. The row (`dead`) is counted at its rising edges after the first
// re-arm that follows reset.
//
// Stimulus (+stim=FILE): one item a line, in time order, times in ns:
//   r T LEVEL              rst_n
//   c T COARSE DLY WID     codes
//   p T                    photon
//   e T                    end of the run
// Outputs: figures on stdout as `name = value`; with +events=FILE one line
// per event: onset start E_mr E_rch rearmed (ns).
//
// The bench clock may stop while the logic is quiet (nothing but the clock
// gate's latch sees it: design review R1): after QUIET_EDGES rising edges
// with sense, dead, rch and mr low and reset released, it stops low and
// starts again, on its own grid, when sense rises or reset asserts. With
// +free_clock=1 it runs throughout (tests/test_model.py compares the two).

`timescale 1ns / 1fs
`default_nettype none

module channel_model;

    // ------------------------------------------------------------------
    // Corner table and run options
    // ------------------------------------------------------------------
    real tclk, clk_phase, onset_ns, capture_ns, live_ns, sense_fall_ns, recharge_ns, rearm_ns;
    string stim_file, events_file;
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
        if (!$value$plusargs("free_clock=%d", free_clock)) free_clock = 0;
        configured = 1'b1;
    end

    // ------------------------------------------------------------------
    // The hold-off logic, unchanged
    // ------------------------------------------------------------------
    logic       clk = 1'b0, rst_n = 1'b0, sense = 1'b0, coarse = 1'b0;
    logic [4:0] dly = 5'd0, wid = 5'd0;
    wire        rch, mr, dead;

    holdoff u_logic (
        .clk (clk), .rst_n (rst_n), .sense (sense), .dly (dly), .wid (wid),
        .coarse (coarse), .rch (rch), .mr (mr), .dead (dead)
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
            if (sense | dead | rch | mr | ~rst_n) quiet = 0;
            else quiet = quiet + 1;
            #(tclk / 2.0) clk = 1'b0;
            if (!free_clock && quiet >= QUIET_EDGES && !sense && rst_n) begin
                stopped = 1'b1;
                @(posedge sense or negedge rst_n);
                stopped = 1'b0;
                quiet = 0;
            end
        end
    end

    // ------------------------------------------------------------------
    // SPAD and front end
    // ------------------------------------------------------------------
    bit  fired = 1'b0;         // the SPAD fired; the anode is held high until mr
    bit  under_mr = 1'b0;      // it fired while mr was high
    real t_live = 0.0;         // the SPAD is live from here on
    real e_mr = 0.0, t_recharged = 0.0;
    real onsets[$];            // onsets not yet taken by the logic

    int  photons = 0, avalanches = 0;

    task automatic photon;
        real now;
        now = $realtime;
        photons = photons + 1;
        if (!fired && now >= t_live) begin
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
    real last_rearmed = -1.0e9, sum_dead = 0.0, min_dead = 1.0e9, max_dead = 0.0;

    bit  rch_high = 1'b0;      // rch has risen since the last event (X to 0 at start is none)

    always @(posedge rch) rch_high = 1'b1;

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
                $fdisplay(fd_events, "%.6f %.6f %.6f %.6f %.6f", onset, start, e_mr, $realtime, rearmed);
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
        if (events_file != "") begin
            fd_events = $fopen(events_file, "w");
            if (fd_events == 0) begin
                $display("model/channel.sv: cannot write %s", events_file);
                $fatal(1);
            end
        end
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
                    rst_n = level[0];
                end
                "c": begin
                    if ($fscanf(fd, "%d %d %d", c, d, w) != 3) $fatal(1, "bad code line");
                    coarse = c[0];
                    dly = d[4:0];
                    wid = w[4:0];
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
        $display("photons = %0d", photons);
        $display("avalanches = %0d", avalanches);
        $display("events = %0d", events);
        $display("counted = %0d", counted);
        $display("pending = %0d", onsets.size());
        $display("orphan_events = %0d", orphans);
        $display("row_glitches = %0d", row_glitches);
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
