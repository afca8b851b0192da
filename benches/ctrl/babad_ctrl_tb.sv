`timescale 1ns / 1ps

// the output settles SETTLE_NS after pd falls and GAIN_SETTLE_NS after the last select change, and not at all
// while pd is high or two taps are joined; settled_ps is the time from which it is settled
module driver_model #(
    parameter real SETTLE_NS      = 500.0,
    parameter real GAIN_SETTLE_NS = 500.0
) (
    input  logic       pd,
    input  logic [2:0] select,
    output longint     settled_ps
);

    localparam longint NEVER = 64'sh7fff_ffff_ffff_ffff;

    longint wake_ps = 0;
    longint gain_ps = 0;

    function automatic longint from_now(input real delay_ns);
        return longint'(($realtime + delay_ns) * 1000.0);
    endfunction

    always @(pd)
        if (pd === 1'b0)
            wake_ps = from_now(SETTLE_NS);

    always @(select)
        gain_ps = from_now(GAIN_SETTLE_NS);

    always @* begin
        if (pd !== 1'b0 || !$onehot(select))
            settled_ps = NEVER;
        else if (wake_ps > gain_ps)
            settled_ps = wake_ps;
        else
            settled_ps = gain_ps;
    end

endmodule

module ctrl_harness #(
    parameter int  WAKE_CYCLES    = 25,
    parameter real SETTLE_NS      = 500.0,
    parameter real GAIN_SETTLE_NS = 500.0
) (
    output int failures,
    output bit done
);

    localparam real        PERIOD = 20.0;
    localparam int         WAKE = (WAKE_CYCLES == 0) ? 1 : WAKE_CYCLES;
    localparam real        QUIET_PHASE = 0.3 * PERIOD;
    localparam real        NEAR_EDGE = 0.1;
    localparam int         MAX_EDGES = 32768;
    localparam logic [2:0] RESET_SELECT = 3'b010;
    localparam longint     NEVER = 64'sh7fff_ffff_ffff_ffff;

    // selects are written {sel4, sel2, sel1} throughout
    logic       clk = 1'b0;
    logic       rst_n;
    logic       en = 1'b0;
    logic [1:0] gain = 2'd1;
    logic       pd;
    logic       sel1;
    logic       sel2;
    logic       sel4;
    logic       ready;
    logic [2:0] selects;
    longint     settled_ps;

    assign selects = {sel4, sel2, sel1};

    always #(PERIOD / 2) clk = !clk;

    babad_ctrl dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .en         (en),
        .gain       (gain),
        .wake_cycles(5'(WAKE_CYCLES)),
        .pd         (pd),
        .sel1       (sel1),
        .sel2       (sel2),
        .sel4       (sel4),
        .ready      (ready)
    );

    driver_model #(.SETTLE_NS(SETTLE_NS), .GAIN_SETTLE_NS(GAIN_SETTLE_NS)) driver (
        .pd        (pd),
        .select    (selects),
        .settled_ps(settled_ps)
    );

    task automatic fail(input string what);
        failures++;
        $display("FAIL wake_cycles %0d at %0.2f ns: %s", WAKE_CYCLES, $realtime, what);
    endtask

    function automatic longint picoseconds(input realtime t);
        return longint'(t * 1000.0);
    endfunction

    function automatic logic [2:0] decode(input logic [1:0] code);
        case (code)
            2'd0:    return 3'b001;
            2'd1:    return 3'b010;
            2'd2:    return 3'b100;
            default: return 3'b000;
        endcase
    endfunction

    // a legal code whose select is not the one now high
    function automatic logic [1:0] other_code(input logic [2:0] current);
        for (int code = 0; code < 3; code++)
            if (decode(2'(code)) != current)
                return 2'(code);
        return 2'd0;
    endfunction

    // edge log
    // outputs are sampled at the falling clock edge, half a period after they can change
    int         edges = 0;
    event       edge_seen;
    realtime    edge_time [0:MAX_EDGES];
    logic       pd_after [0:MAX_EDGES];
    logic       ready_after [0:MAX_EDGES];
    logic [2:0] selects_after [0:MAX_EDGES];

    initial begin
        edge_time[0] = 0.0;
        pd_after[0] = 1'b1;
        ready_after[0] = 1'b0;
        selects_after[0] = RESET_SELECT;
    end

    always @(posedge clk) begin
        if (edges == MAX_EDGES)
            $fatal(1, "edge log full");
        edges++;
        edge_time[edges] = $realtime;
        ->edge_seen;
    end

    // a select is high at every instant, in reset as well
    always @(selects)
        if (selects === 3'b000)
            fail("no select high");

    // edge checks
    // quiet_from is the reference count's origin, the last edge at which pd or a select fell; ready is due
    // exactly WAKE edges later while pd stays low and one select is high
    int quiet_from = -1;
    bit reset_seen = 1'b0;

    always @(negedge rst_n)
        reset_seen = 1'b1;

    task automatic check_edge(input int k);
        logic [2:0] old_selects;
        logic [2:0] rose;
        logic [2:0] fell;
        logic       due;

        old_selects = selects_after[k - 1];
        rose = selects & ~old_selects;
        fell = old_selects & ~selects;

        if (rst_n === 1'b1 && ($isunknown(pd) || $isunknown(ready) || $isunknown(selects)))
            fail($sformatf("unknown output, pd %b ready %b selects %b", pd, ready, selects));

        if (rst_n === 1'b0 && (pd !== 1'b1 || ready !== 1'b0 || selects !== RESET_SELECT))
            fail($sformatf("in reset, pd %b ready %b selects %b", pd, ready, selects));

        // make before break
        if (rst_n === 1'b1 && !reset_seen && k > 2) begin
            if (rose != 3'b000 && fell != 3'b000)
                fail($sformatf("selects %b to %b: the old select fell on the edge at which the new one rose",
                               old_selects, selects));
            if ($countones(rose) > 1)
                fail($sformatf("selects %b to %b: more than one select rose", old_selects, selects));
            if ($countones(selects) > 2)
                fail($sformatf("selects %b: more than two high", selects));
            if ($countones(selects) == 2 && $countones(old_selects) == 2)
                fail($sformatf("selects %b: two high for more than one period", selects));
            if ($countones(old_selects) == 2 && $countones(selects) == 1
                    && selects !== (old_selects & ~selects_after[k - 2]))
                fail($sformatf("selects %b to %b: the new select fell and the old one stayed", old_selects, selects));
            if (rose != 3'b000 && pd_after[k - 1] !== 1'b0)
                fail($sformatf("selects %b to %b while pd was high", old_selects, selects));
        end
        if (pd === 1'b1 && $countones(selects) > 1)
            fail($sformatf("selects %b held in power-down", selects));

        // reference count
        if (pd_after[k - 1] === 1'b1 && pd === 1'b0 || fell != 3'b000)
            quiet_from = k;
        due = rst_n === 1'b1 && pd === 1'b0 && $onehot(selects) && quiet_from >= 0 && k - quiet_from >= WAKE;
        if (ready !== due)
            fail($sformatf("ready %b, due %b, %0d edges after the last fall of pd or of a select",
                           ready, due, k - quiet_from));

        // driver model
        if (ready_after[k - 1] === 1'b0 && ready === 1'b1 && picoseconds(edge_time[k]) < settled_ps)
            fail($sformatf("ready rose %0.1f ns before the modelled output settled",
                           settled_ps == NEVER ? -1.0 : (settled_ps - picoseconds(edge_time[k])) / 1000.0));
    endtask

    always @(negedge clk) begin
        pd_after[edges] = pd;
        ready_after[edges] = ready;
        selects_after[edges] = selects;
        if (edges > 0)
            check_edge(edges);
        reset_seen = 1'b0;
    end

    // stimulus helpers
    task automatic next_edges(input int count);
        repeat (count) @(edge_seen);
    endtask

    task automatic at_quiet_phase();
        @(edge_seen);
        #(QUIET_PHASE);
    endtask

    task automatic after_next_edge();
        @(edge_seen);
        @(negedge clk);
    endtask

    task automatic check_outputs(input string where, input logic pd_expected, input logic ready_expected,
                                 input logic [2:0] selects_expected);
        if (pd !== pd_expected || ready !== ready_expected || selects !== selects_expected)
            fail($sformatf("%s: pd %b ready %b selects %b, expected %b %b %b", where, pd, ready, selects,
                           pd_expected, ready_expected, selects_expected));
    endtask

    task automatic check_selects(input string where, input logic [2:0] expected);
        if (selects !== expected)
            fail($sformatf("%s: selects %b, expected %b", where, selects, expected));
    endtask

    task automatic settle_disabled(input string where);
        logic [2:0] kept;

        kept = selects;
        at_quiet_phase();
        en = 1'b0;
        next_edges(4);
        #(QUIET_PHASE);
        check_outputs({where, ", en low"}, 1'b1, 1'b0, kept);
    endtask

    // a code applied while en was low can still move the select once pd falls
    task automatic settle_enabled(input string where);
        at_quiet_phase();
        en = 1'b1;
        next_edges(WAKE + 8);
        #(QUIET_PHASE);
        if (pd !== 1'b0 || ready !== 1'b1 || !$onehot(selects))
            fail($sformatf("%s: en high, pd %b ready %b selects %b", where, pd, ready, selects));
    endtask

    // reset
    task automatic reset_from_start();
        #0.5 rst_n = 1'b0;
        #1.0 check_outputs("reset before any clock edge", 1'b1, 1'b0, RESET_SELECT);

        at_quiet_phase();
        en = 1'b1;
        gain = 2'd0;
        next_edges(6);
        at_quiet_phase();
        en = 1'b0;
        next_edges(3);

        at_quiet_phase();
        rst_n = 1'b1;
        for (int k = 1; k <= 4; k++) begin
            after_next_edge();
            check_outputs($sformatf("edge %0d after release with en low and code 0", k), 1'b1, 1'b0, RESET_SELECT);
        end
        gain = 2'd1;
    endtask

    task automatic reset_while_ready();
        settle_enabled("before reset with ready high");
        at_quiet_phase();
        rst_n = 1'b0;
        #0.1 check_outputs("reset asserted with ready high", 1'b1, 1'b0, RESET_SELECT);
        next_edges(3);

        at_quiet_phase();
        rst_n = 1'b1;
        for (int k = 1; k <= 2; k++) begin
            after_next_edge();
            check_outputs($sformatf("edge %0d after release with en high", k), 1'b1, 1'b0, RESET_SELECT);
        end
        after_next_edge();
        check_outputs("edge 3 after release with en high", 1'b0, 1'b0, RESET_SELECT);
        next_edges(WAKE + 2);
        #(QUIET_PHASE);
        check_outputs("wake-up after release with en high", 1'b0, 1'b1, RESET_SELECT);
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
        #0.1 check_outputs($sformatf("reset %0d periods into the count", edges - fall_edge), 1'b1, 1'b0,
                           RESET_SELECT);
        next_edges(2);

        at_quiet_phase();
        rst_n = 1'b1;
        next_edges(2);
        @(negedge clk);
        check_outputs("edge 2 after release during the count", 1'b1, 1'b0, RESET_SELECT);
        next_edges(WAKE + 3);
        #(QUIET_PHASE);
        check_outputs("wake-up after reset during the count", 1'b0, 1'b1, RESET_SELECT);
    endtask

    // reset entered at gain four, or while sel2 and sel4 are both high; the code stays at gain four, so the
    // select returns to sel4 on the first edge with pd low after the release
    task automatic reset_at_gain_four(input bit during_change);
        string      label;
        logic [2:0] old_selects;
        int         fall_edge;

        label = during_change ? "reset during a change to gain four" : "reset at gain four";
        settle_enabled({label, ", before"});
        if (selects === 3'b100)
            gain_step(2'd1);
        old_selects = selects;
        at_quiet_phase();
        gain = 2'd2;
        if (during_change) begin
            next_edges(2);
            #(QUIET_PHASE);
            check_selects({label, ", make"}, old_selects | 3'b100);
        end else begin
            next_edges(WAKE + 4);
            #(QUIET_PHASE);
            check_outputs({label, ", settled"}, 1'b0, 1'b1, 3'b100);
        end
        rst_n = 1'b0;
        #0.1 check_outputs({label, ", asserted"}, 1'b1, 1'b0, RESET_SELECT);
        next_edges(3);

        at_quiet_phase();
        rst_n = 1'b1;
        @(negedge pd);
        fall_edge = edges;
        after_next_edge();
        check_selects({label, ", first edge with pd low"}, 3'b110);
        after_next_edge();
        check_selects({label, ", second edge with pd low"}, 3'b100);
        next_edges(WAKE + 2);
        @(negedge clk);
        check_outputs($sformatf("%s, %0d edges after pd fell", label, edges - fall_edge), 1'b0, 1'b1, 3'b100);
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

    // gain changes
    // the code is registered on the first edge after it is applied, the new select rises on the second and
    // the old one falls on the third
    task automatic watch_change(input string label, input logic [2:0] old_selects, input logic [2:0] new_selects);
        after_next_edge();
        check_selects({label, ", edge 1"}, old_selects);
        after_next_edge();
        check_selects({label, ", edge 2"}, old_selects | new_selects);
        after_next_edge();
        check_selects({label, ", edge 3"}, new_selects);
    endtask

    task automatic gain_step(input logic [1:0] code);
        string      label;
        logic [2:0] old_selects;
        logic [2:0] new_selects;

        old_selects = selects;
        new_selects = decode(code) == 3'b000 ? old_selects : decode(code);
        label = $sformatf("code %0d from selects %b", code, old_selects);
        at_quiet_phase();
        gain = code;
        watch_change(label, old_selects, new_selects);
        next_edges(WAKE + 2);
        @(negedge clk);
        check_outputs({label, ", settled"}, 1'b0, 1'b1, new_selects);
    endtask

    // every change between the legal codes, and the illegal code at each select
    task automatic every_code();
        logic [1:0] codes [10] = '{2'd3, 2'd0, 2'd3, 2'd2, 2'd3, 2'd1, 2'd1, 2'd2, 2'd0, 2'd1};

        settle_enabled("before every code");
        foreach (codes[k])
            gain_step(codes[k]);
    endtask

    task automatic change_during_count(input int periods);
        string      label;
        logic [1:0] code;
        logic [2:0] old_selects;
        int         fall_edge;

        settle_disabled($sformatf("change %0d periods after pd fell, before", periods));
        old_selects = selects;
        code = other_code(old_selects);
        label = $sformatf("code %0d applied %0d periods after pd fell", code, periods);
        at_quiet_phase();
        en = 1'b1;
        @(negedge pd);
        fall_edge = edges;
        next_edges(periods);
        #(QUIET_PHASE);
        gain = code;
        watch_change(label, old_selects, decode(code));
        next_edges(WAKE + 2);
        @(negedge clk);
        check_outputs($sformatf("%s, %0d edges after pd fell", label, edges - fall_edge), 1'b0, 1'b1,
                      decode(code));
    endtask

    // a code applied in power-down is taken when pd falls, and its select rises on the first edge with pd
    // low; an illegal code applied after it leaves the select as it was
    task automatic change_in_power_down(input bit then_illegal);
        string      label;
        logic [1:0] code;
        logic [2:0] old_selects;
        logic [2:0] new_selects;
        int         fall_edge;

        settle_disabled("change in power-down, before");
        old_selects = selects;
        code = other_code(old_selects);
        new_selects = then_illegal ? old_selects : decode(code);
        label = $sformatf("code %0d%s applied in power-down", code, then_illegal ? " then 3" : "");
        at_quiet_phase();
        gain = code;
        if (then_illegal) begin
            at_quiet_phase();
            gain = 2'd3;
        end
        next_edges(3);
        #(QUIET_PHASE);
        check_outputs({label, ", still in power-down"}, 1'b1, 1'b0, old_selects);

        en = 1'b1;
        @(negedge pd);
        fall_edge = edges;
        after_next_edge();
        check_selects({label, ", first edge with pd low"}, old_selects | new_selects);
        after_next_edge();
        check_selects({label, ", second edge with pd low"}, new_selects);
        next_edges(WAKE + 2);
        @(negedge clk);
        check_outputs($sformatf("%s, %0d edges after pd fell", label, edges - fall_edge), 1'b0, 1'b1, new_selects);
    endtask

    // a code applied around the fall of en, so that its make would come two edges before to three edges after
    // the edge at which pd rises; a make that would come on or after that edge waits for the next fall of pd
    task automatic change_near_power_down(input int step);
        string      label;
        logic [1:0] code;
        logic [2:0] old_selects;
        logic [2:0] new_selects;
        int         first;
        int         make_edge;
        int         rise_edge = -1;
        int         fall_edge;
        bit         pending;

        settle_enabled($sformatf("change near the rise of pd, step %0d, before", step));
        old_selects = selects;
        code = other_code(old_selects);
        new_selects = decode(code);

        at_quiet_phase();
        first = edges;
        for (int s = 0; s <= 5; s++) begin
            if (s == 1)
                en = 1'b0;
            if (s == step)
                gain = code;
            at_quiet_phase();
        end
        next_edges(3);
        @(negedge clk);

        for (int k = first; k <= edges; k++)
            if (rise_edge < 0 && pd_after[k - 1] === 1'b0 && pd_after[k] === 1'b1)
                rise_edge = k;
        make_edge = first + step + 2;
        pending = make_edge >= rise_edge;
        label = $sformatf("code %0d whose make falls %0d edges from the rise of pd", code, make_edge - rise_edge);
        if (rise_edge < 0)
            fail({label, ": pd never rose"});
        check_outputs({label, ", in power-down"}, 1'b1, 1'b0, pending ? old_selects : new_selects);

        at_quiet_phase();
        en = 1'b1;
        @(negedge pd);
        fall_edge = edges;
        if (pending) begin
            after_next_edge();
            check_selects({label, ", first edge with pd low"}, old_selects | new_selects);
            after_next_edge();
            check_selects({label, ", second edge with pd low"}, new_selects);
        end
        next_edges(WAKE + 2);
        @(negedge clk);
        check_outputs($sformatf("%s, %0d edges after pd fell", label, edges - fall_edge), 1'b0, 1'b1, new_selects);
    endtask

    // a new code at every edge, the illegal one among them
    task automatic rapid_changes();
        logic [1:0] codes [15] = '{2'd0, 2'd2, 2'd1, 2'd3, 2'd2, 2'd0, 2'd0, 2'd1, 2'd2, 2'd3, 2'd1, 2'd0,
                                   2'd2, 2'd2, 2'd0};

        settle_enabled("before a code at every edge");
        foreach (codes[k]) begin
            at_quiet_phase();
            gain = codes[k];
        end
        next_edges(WAKE + 6);
        @(negedge clk);
        check_outputs("a code at every edge, settled", 1'b0, 1'b1, decode(codes[14]));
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

        every_code();

        change_during_count(0);
        change_during_count(WAKE / 2);
        if (WAKE > 1)
            change_during_count(WAKE - 2);
        change_during_count(WAKE - 1);

        change_in_power_down(1'b0);
        change_in_power_down(1'b1);
        for (int step = 0; step <= 5; step++)
            change_near_power_down(step);

        rapid_changes();
        reset_at_gain_four(1'b0);
        reset_at_gain_four(1'b1);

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

    // the specification's wake-up, and a gain change given as long
    ctrl_harness #(.WAKE_CYCLES(25), .SETTLE_NS(500.0), .GAIN_SETTLE_NS(500.0)) spec_wake (
        .failures(spec_failures),
        .done    (spec_done)
    );

    // slowest transistor wake-up, slow_hot
    ctrl_harness #(.WAKE_CYCLES(5), .SETTLE_NS(86.0), .GAIN_SETTLE_NS(86.0)) slow_hot_wake (
        .failures(slow_hot_failures),
        .done    (slow_hot_done)
    );

    // a setting of 0 counts one period
    ctrl_harness #(.WAKE_CYCLES(0), .SETTLE_NS(20.0), .GAIN_SETTLE_NS(20.0)) setting_zero (
        .failures(setting_zero_failures),
        .done    (setting_zero_done)
    );

    initial begin
        wait (spec_done && slow_hot_done && setting_zero_done);
        $display("failures = %0d", spec_failures + slow_hot_failures + setting_zero_failures);
        $finish;
    end

    initial begin
        #2ms;
        $fatal(1, "time-out before every case ran");
    end

endmodule
