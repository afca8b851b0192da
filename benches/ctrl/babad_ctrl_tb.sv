`timescale 1ns / 1ps

// the rise delay is inertial, so a pd low shorter than the settling time never settles
module driver_model #(
    parameter real SETTLE_NS = 500.0
) (
    input  logic pd,
    output logic settled
);

    assign #(SETTLE_NS, 0) settled = !pd;

endmodule

module ctrl_harness #(
    parameter int  WAKE_CYCLES = 25,
    parameter real SETTLE_NS   = 500.0
) (
    output int failures,
    output bit done
);

    localparam real PERIOD = 20.0;
    localparam int  WAKE = (WAKE_CYCLES == 0) ? 1 : WAKE_CYCLES;
    localparam real QUIET_PHASE = 0.3 * PERIOD;
    localparam real NEAR_EDGE = 0.1;
    localparam int  MAX_EDGES = 32768;

    logic clk = 1'b0;
    logic rst_n;
    logic en = 1'b0;
    logic pd;
    logic ready;
    logic settled;

    always #(PERIOD / 2) clk = !clk;

    babad_ctrl dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .en         (en),
        .wake_cycles(5'(WAKE_CYCLES)),
        .pd         (pd),
        .ready      (ready)
    );

    driver_model #(.SETTLE_NS(SETTLE_NS)) driver (
        .pd     (pd),
        .settled(settled)
    );

    task automatic fail(input string what);
        failures++;
        $display("FAIL wake_cycles %0d at %0.2f ns: %s", WAKE_CYCLES, $realtime, what);
    endtask

    function automatic longint picoseconds(input realtime t);
        return longint'(t * 1000.0);
    endfunction

    // edge log
    // outputs are sampled at the falling clock edge, half a period after they can change
    int       edges = 0;
    event     edge_seen;
    realtime  edge_time [0:MAX_EDGES];
    logic     pd_after [0:MAX_EDGES];
    logic     ready_after [0:MAX_EDGES];

    initial begin
        edge_time[0] = 0.0;
        pd_after[0] = 1'b1;
        ready_after[0] = 1'b0;
    end

    always @(posedge clk) begin
        if (edges == MAX_EDGES)
            $fatal(1, "edge log full");
        edges++;
        edge_time[edges] = $realtime;
        ->edge_seen;
    end

    // output monitors
    realtime pd_fall_time = 0.0;
    bit      late_reported = 1'b0;
    bit      both_high = 1'b0;

    always @(negedge pd) begin
        pd_fall_time = $realtime;
        late_reported = 1'b0;
    end

    always @(posedge ready)
        if (settled !== 1'b1)
            fail($sformatf("ready rose %0.1f ns after pd fell, before the driver settled (%0.1f ns)",
                           $realtime - pd_fall_time, SETTLE_NS));

    always @(negedge clk) begin
        pd_after[edges] = pd;
        ready_after[edges] = ready;

        if (edges > 0 && rst_n === 1'b1 && (pd !== 1'b0 && pd !== 1'b1 || ready !== 1'b0 && ready !== 1'b1))
            fail($sformatf("unknown output, pd %b ready %b", pd, ready));

        if (rst_n === 1'b0 && (pd !== 1'b1 || ready !== 1'b0))
            fail($sformatf("in reset, pd %b ready %b", pd, ready));

        if (ready === 1'b1 && pd !== 1'b0) begin
            if (!both_high)
                fail("ready high while pd high");
            both_high = 1'b1;
        end else begin
            both_high = 1'b0;
        end

        if (edges > 1 && ready_after[edges - 1] === 1'b1 && ready === 1'b0
                && !(pd_after[edges - 1] === 1'b0 && pd === 1'b1))
            fail("ready fell while pd stayed low");

        if (pd === 1'b0 && ready !== 1'b1 && !late_reported
                && $realtime - pd_fall_time > (WAKE + 1) * PERIOD) begin
            fail($sformatf("ready still low %0.1f ns after pd fell, due after %0.1f ns",
                           $realtime - pd_fall_time, WAKE * PERIOD));
            late_reported = 1'b1;
        end
    end

    // stimulus helpers
    task automatic next_edges(input int count);
        repeat (count) @(edge_seen);
    endtask

    task automatic at_quiet_phase();
        @(edge_seen);
        #(QUIET_PHASE);
    endtask

    task automatic settle_disabled(input string where);
        at_quiet_phase();
        en = 1'b0;
        next_edges(4);
        #(QUIET_PHASE);
        if (pd !== 1'b1 || ready !== 1'b0)
            fail($sformatf("%s: en low, pd %b ready %b", where, pd, ready));
    endtask

    task automatic settle_enabled(input string where);
        at_quiet_phase();
        en = 1'b1;
        next_edges(WAKE + 5);
        #(QUIET_PHASE);
        if (pd !== 1'b0 || ready !== 1'b1)
            fail($sformatf("%s: en high, pd %b ready %b", where, pd, ready));
    endtask

    // reset
    task automatic check_outputs(input string where, input logic pd_expected, input logic ready_expected);
        if (pd !== pd_expected || ready !== ready_expected)
            fail($sformatf("%s: pd %b ready %b, expected %b %b", where, pd, ready, pd_expected, ready_expected));
    endtask

    task automatic reset_from_start();
        #0.5 rst_n = 1'b0;
        #1.0 check_outputs("reset before any clock edge", 1'b1, 1'b0);

        at_quiet_phase();
        en = 1'b1;
        next_edges(6);
        at_quiet_phase();
        en = 1'b0;
        next_edges(3);

        at_quiet_phase();
        rst_n = 1'b1;
        for (int k = 1; k <= 4; k++) begin
            @(edge_seen);
            @(negedge clk);
            check_outputs($sformatf("edge %0d after release with en low", k), 1'b1, 1'b0);
        end
    endtask

    task automatic reset_while_ready();
        settle_enabled("before reset with ready high");
        at_quiet_phase();
        rst_n = 1'b0;
        #0.1 check_outputs("reset asserted with ready high", 1'b1, 1'b0);
        next_edges(3);

        at_quiet_phase();
        rst_n = 1'b1;
        for (int k = 1; k <= 2; k++) begin
            @(edge_seen);
            @(negedge clk);
            check_outputs($sformatf("edge %0d after release with en high", k), 1'b1, 1'b0);
        end
        @(edge_seen);
        @(negedge clk);
        check_outputs("edge 3 after release with en high", 1'b0, 1'b0);
        next_edges(WAKE + 2);
        #(QUIET_PHASE);
        check_outputs("wake-up after release with en high", 1'b0, 1'b1);
    endtask

    task automatic reset_during_count();
        int fall_edge;

        settle_disabled("before reset during the count");
        at_quiet_phase();
        en = 1'b1;
        @(negedge pd);
        fall_edge = edges;
        next_edges(WAKE / 2);
        #(QUIET_PHASE);
        rst_n = 1'b0;
        #0.1 check_outputs($sformatf("reset %0d periods into the count", edges - fall_edge), 1'b1, 1'b0);
        next_edges(2);

        at_quiet_phase();
        rst_n = 1'b1;
        next_edges(2);
        @(negedge clk);
        check_outputs("edge 2 after release during the count", 1'b1, 1'b0);
        next_edges(WAKE + 3);
        #(QUIET_PHASE);
        check_outputs("wake-up after reset during the count", 1'b0, 1'b1);
    endtask

    // en pulses
    // an edge strictly inside the pulse must sample it, and an edge that coincides with either
    // end may sample it or not, because in Icarus the order of the two events is arbitrary
    task automatic pulse(input logic level, input real width_ns, input real offset_ns);
        string   label;
        int      anchor;
        int      last;
        int      first_strict = -1;
        int      last_strict = -1;
        int      first_closed = -1;
        int      last_closed = -1;
        int      moves = 0;
        int      leave_edge = -1;
        int      return_edge = -1;
        bit      ready_moved = 1'b0;
        int      first_sampled;
        int      last_sampled;
        longint  start_ps;
        longint  finish_ps;
        longint  edge_ps;

        label = $sformatf("%s pulse of %0.1f ns, %0.2f ns after an edge",
                          level ? "high" : "low", width_ns, offset_ns);
        if (level) begin
            settle_enabled({label, ", before"});
            settle_disabled({label, ", before"});
        end else begin
            settle_disabled({label, ", before"});
            settle_enabled({label, ", before"});
        end

        @(edge_seen);
        anchor = edges;
        if (offset_ns > 0.0)
            #(offset_ns);
        start_ps = picoseconds($realtime);
        en = level;
        #(width_ns);
        finish_ps = picoseconds($realtime);
        en = !level;
        next_edges(WAKE + 8);
        @(negedge clk);
        last = edges;

        // edges that can sample it
        for (int k = anchor; k <= last; k++) begin
            edge_ps = picoseconds(edge_time[k]);
            if (edge_ps > start_ps && edge_ps < finish_ps) begin
                if (first_strict < 0)
                    first_strict = k;
                last_strict = k;
            end
            if (edge_ps >= start_ps && edge_ps <= finish_ps) begin
                if (first_closed < 0)
                    first_closed = k;
                last_closed = k;
            end
        end

        // what pd did
        for (int k = anchor; k <= last; k++)
            if (pd_after[k] !== pd_after[k - 1]) begin
                moves++;
                if (moves == 1)
                    leave_edge = k;
                else if (moves == 2)
                    return_edge = k;
            end

        if (moves == 0) begin
            if (first_strict >= 0)
                fail({label, ": an edge sampled it but pd never moved"});
            for (int k = anchor; k <= last; k++)
                if (ready_after[k] !== ready_after[anchor - 1])
                    ready_moved = 1'b1;
            if (ready_moved)
                fail({label, ": ready moved while pd did not"});
        end else if (moves == 2) begin
            first_sampled = leave_edge - 2;
            last_sampled = return_edge - 3;
            if (first_sampled > last_sampled || first_closed < 0
                    || first_sampled < first_closed || last_sampled > last_closed
                    || first_strict >= 0 && (first_sampled > first_strict || last_sampled < last_strict))
                fail($sformatf("%s: pd moved after edges %0d to %0d, so en was taken at edges %0d to %0d, the pulse spans edges %0d to %0d",
                               label, leave_edge - anchor, return_edge - anchor,
                               first_sampled - anchor, last_sampled - anchor,
                               first_closed - anchor, last_closed - anchor));
        end else begin
            fail($sformatf("%s: pd moved %0d times", label, moves));
        end

        if (pd_after[last] !== level || ready_after[last] !== !level)
            fail($sformatf("%s: pd %b ready %b afterwards", label, pd_after[last], ready_after[last]));
    endtask

    // en falls during the count
    // ready is computed from the synchronised en, so en must fall at least two periods before
    // the count ends for ready to stay low
    task automatic fall_during_count(input int periods);
        string label;
        int    fall_edge;
        int    rise_edge;
        bit    ready_seen = 1'b0;
        bit    pd_low_seen = 1'b0;

        label = $sformatf("en falling %0d.5 periods after pd fell", periods);
        settle_disabled({label, ", before"});
        at_quiet_phase();
        en = 1'b1;
        @(negedge pd);
        fall_edge = edges;
        next_edges(periods);
        #(PERIOD / 2);
        en = 1'b0;

        rise_edge = fall_edge + periods + 3;
        while (edges < rise_edge + WAKE + 4) begin
            @(negedge clk);
            if (ready === 1'b1)
                ready_seen = 1'b1;
            if (edges >= rise_edge && pd !== 1'b1 && !pd_low_seen) begin
                fail($sformatf("%s: pd %b %0d edges after en fell", label, pd, edges - fall_edge - periods));
                pd_low_seen = 1'b1;
            end
        end
        if (ready_seen && periods <= WAKE - 3)
            fail({label, ": ready rose"});
    endtask

    // sequence
    real widths [3];
    real offsets [6];

    initial begin
        failures = 0;
        done = 1'b0;
        widths[0] = 0.4 * PERIOD;
        widths[1] = 1.0 * PERIOD;
        widths[2] = 1.6 * PERIOD;
        offsets[0] = 0.0;
        offsets[1] = NEAR_EDGE;
        offsets[2] = 0.25 * PERIOD;
        offsets[3] = 0.5 * PERIOD;
        offsets[4] = 0.75 * PERIOD;
        offsets[5] = PERIOD - NEAR_EDGE;

        reset_from_start();
        reset_while_ready();
        reset_during_count();

        for (int level = 1; level >= 0; level--)
            foreach (widths[w])
                foreach (offsets[p])
                    pulse(level[0], widths[w], offsets[p]);

        fall_during_count(0);
        if (WAKE > 3) begin
            fall_during_count((WAKE - 3) / 2);
            fall_during_count(WAKE - 3);
        end
        if (WAKE > 1)
            fall_during_count(WAKE - 1);

        settle_enabled("at the end");
        done = 1'b1;
    end

endmodule

module babad_ctrl_tb;

    int spec_failures;
    int slow_hot_failures;
    int setting_zero_failures;
    bit spec_done;
    bit slow_hot_done;
    bit setting_zero_done;

    // the specification's wake-up
    ctrl_harness #(.WAKE_CYCLES(25), .SETTLE_NS(500.0)) spec_wake (
        .failures(spec_failures),
        .done    (spec_done)
    );

    // slowest transistor wake-up, slow_hot
    ctrl_harness #(.WAKE_CYCLES(5), .SETTLE_NS(86.0)) slow_hot_wake (
        .failures(slow_hot_failures),
        .done    (slow_hot_done)
    );

    // a setting of 0 counts one period
    ctrl_harness #(.WAKE_CYCLES(0), .SETTLE_NS(20.0)) setting_zero (
        .failures(setting_zero_failures),
        .done    (setting_zero_done)
    );

    initial begin
        wait (spec_done && slow_hot_done && setting_zero_done);
        $display("failures = %0d", spec_failures + slow_hot_failures + setting_zero_failures);
        $finish;
    end

    initial begin
        #1ms;
        $fatal(1, "time-out before every case ran");
    end

endmodule
