// Read sequencer testbench

`timescale 1ns / 1ps

module sequencer_tb;

    // Read sequence table
    localparam int PERIOD = 200;
    localparam int RESTART = 100;
    localparam int WAKE = 0;
    localparam int RST_FALL = 30;
    localparam int CLAMP_FALL = 40;
    localparam int SHR_RISE = 41;
    localparam int SHR_FALL = 57;
    localparam int TX_RISE = 58;
    localparam int SHS_RISE = 59;
    localparam int TX_FALL = 68;
    localparam int SHS_FALL = 98;
    localparam int VALID_RISE = 99;
    localparam int RST_RISE = 99;
    localparam int TX_RESET_RISE = 100;
    localparam int TX_RESET_FALL = 110;
    localparam int SLEEP = 112;

    // Outputs as {en, sel, rst, tx, clamp, shr, shs, g4, valid}
    localparam logic [8:0] POWER_DOWN = 9'b00_111_11_00;

    localparam int HALF_PERIOD_NS = 25;
    localparam int MESSAGE_LIMIT = 30;
    localparam int REACH_LIMIT = 3 * PERIOD;

    typedef enum {POWERED_DOWN, RELEASING, RUNNING} phase_type;
    typedef enum {ALTERNATE, GAIN_FOUR} wake_gain_type;

    logic clk;
    logic pd;
    logic gain;
    bit   clock_running;

    wire [8:0] rtl_outputs;
    wire [8:0] netlist_outputs;

    read_sequencer rtl (
        .clk, .pd, .gain,
        .en(rtl_outputs[8]), .sel(rtl_outputs[7]), .rst(rtl_outputs[6]), .tx(rtl_outputs[5]),
        .clamp(rtl_outputs[4]), .shr(rtl_outputs[3]), .shs(rtl_outputs[2]), .g4(rtl_outputs[1]),
        .valid(rtl_outputs[0])
    );

    read_sequencer_netlist netlist (
        .clk, .pd, .gain,
        .en(netlist_outputs[8]), .sel(netlist_outputs[7]), .rst(netlist_outputs[6]),
        .tx(netlist_outputs[5]), .clamp(netlist_outputs[4]), .shr(netlist_outputs[3]),
        .shs(netlist_outputs[2]), .g4(netlist_outputs[1]), .valid(netlist_outputs[0])
    );

    // Reference state
    phase_type     phase;
    int            release_edges;
    int            cycle;
    logic          gain_taken;
    logic          read_done;
    logic          tracking;
    logic [8:0]    expected;
    wake_gain_type wake_gain_mode;
    int            wakes;
    int            wakes_at_gain[2];

    // Bench state
    string   check_name;
    time     last_rise;
    time     last_pd_change;
    bit      gated_edge_due;
    time     last_gated_rise[2];
    int      checks[2];
    int      failures[2];
    int      messages[2];
    int      gated_edges_in_power_down;

    function automatic string view_name(int view);
        if (view == 0) return "rtl";
        return "netlist";
    endfunction

    `include "output_names.svh"

    // Work out the outputs of a cycle
    // After a release the sequencer enters at cycle 100 with the power-down levels, and EN, SEL and
    // CLAMP have no edge before 112, so they keep those levels until the first wake. Cycles 100 to 111
    // belong to a woken read exactly when a complete read has been done. SHR and SHS stay closed while
    // tracking, which lasts from power-down to the first gated edge.
    function automatic logic [8:0] reference(int at, logic taken, logic done, logic track);
        logic in_read, awake, reset, transfer, clamped, sample_reset, sample_signal, valid;
        in_read = at < RESTART || done;
        awake = in_read && at >= WAKE && at < SLEEP;
        reset = !(at >= RST_FALL && at < RST_RISE);
        transfer = (at >= TX_RISE && at < TX_FALL) || (at >= TX_RESET_RISE && at < TX_RESET_FALL);
        clamped = !(in_read && at >= CLAMP_FALL && at < SLEEP);
        sample_reset = track || (at >= SHR_RISE && at < SHR_FALL);
        sample_signal = track || (at >= SHS_RISE && at < SHS_FALL);
        valid = done && (at >= VALID_RISE || at < SHR_RISE);
        return {awake, awake, reset, transfer, clamped, sample_reset, sample_signal, taken, valid};
    endfunction

    function automatic logic [8:0] expected_outputs();
        if (phase != RUNNING) return POWER_DOWN;
        return reference(cycle, gain_taken, read_done, tracking);
    endfunction

    function automatic string position();
        case (phase)
            POWERED_DOWN: return "power-down";
            RELEASING:    return $sformatf("release, before synchroniser edge %0d", release_edges + 1);
            default: begin
                if (tracking) return $sformatf("cycle %0d before the first gated edge", cycle);
                return $sformatf("cycle %0d", cycle);
            end
        endcase
    endfunction

    // Record a failed check
    task automatic fail(int view, string check, string what, string want, string seen);
        failures[view]++;
        if (messages[view] < MESSAGE_LIMIT)
            $display("FAIL %s, %s, %s at %0d ns: %s expected %s, seen %s",
                     view_name(view), check, position(), $time, what, want, seen);
        else if (messages[view] == MESSAGE_LIMIT)
            $display("FAIL %s: further failure messages left out, failures still counted", view_name(view));
        messages[view]++;
    endtask

    // Compare every output
    // Each output is one check. Tasks are called only on a mismatch, because calls are slow in Icarus.
    task automatic report_mismatch(int view, logic [8:0] seen, string check);
        for (int index = 8; index >= 0; index--)
            if (seen[index] !== expected[index])
                fail(view, check, output_name(index), $sformatf("%b", expected[index]), $sformatf("%b", seen[index]));
    endtask

    task automatic compare_views(string check);
        checks[0] += 9;
        checks[1] += 9;
        if (rtl_outputs !== expected) report_mismatch(0, rtl_outputs, check);
        if (netlist_outputs !== expected) report_mismatch(1, netlist_outputs, check);
    endtask

    // Advance the reference on a clock edge
    // This runs before CLK rises, so the state is current when the designs and the stimulus see the edge.
    task automatic reference_edge();
        last_rise = $time;
        gated_edge_due = phase == RUNNING;
        case (phase)
            RELEASING: begin
                if (release_edges == 1) begin
                    phase = RUNNING;
                    cycle = RESTART;
                    tracking = 1'b1;
                end else begin
                    release_edges++;
                end
            end
            RUNNING: begin
                cycle = (cycle + 1) % PERIOD;
                tracking = 1'b0;
                if (cycle == WAKE) begin
                    gain_taken = gain;
                    wakes++;
                    wakes_at_gain[gain]++;
                end
                if (cycle == VALID_RISE) read_done = 1'b1;
            end
            default: ;
        endcase
        expected = expected_outputs();
    endtask

    task automatic set_pd(logic value);
        last_pd_change = $time;
        if (value) begin
            phase = POWERED_DOWN;
            gain_taken = 1'b0;
            read_done = 1'b0;
            tracking = 1'b1;
        end else begin
            phase = RELEASING;
            release_edges = 0;
        end
        expected = expected_outputs();
        pd = value;
    endtask

    // Run the clock on a 25 ns grid
    // Stopping and restarting keeps the grid, so every input change stays clear of the edges.
    initial begin
        clk = 1'b0;
        forever begin
            #(HALF_PERIOD_NS);
            if (clock_running) begin
                if (!clk) reference_edge();
                clk = !clk;
            end
        end
    end

    // Drive the gain
    // GAIN flips every eight cycles during a read and on every edge while the sequencer is held,
    // and G4 must ignore both.
    always @(posedge clk) begin
        #12;
        if (phase == RUNNING && cycle < SLEEP)
            gain = gain_taken ^ ((cycle / 8) % 2 == 0);
        else if (phase == RUNNING)
            gain = wake_gain_mode == GAIN_FOUR ? 1'b1 : !gain_taken;
        else
            gain = !gain;
    end

    // Sample outputs twice a cycle
    initial begin
        #10;
        forever begin
            checks[0] += 10;
            checks[1] += 10;
            if (rtl_outputs !== expected) report_mismatch(0, rtl_outputs, check_name);
            if (netlist_outputs !== expected) report_mismatch(1, netlist_outputs, check_name);
            if (gated_edge_due && last_gated_rise[0] != last_rise)
                fail(0, check_name, "gated clock edge", "at the last CLK edge", "none");
            if (gated_edge_due && last_gated_rise[1] != last_rise)
                fail(1, check_name, "gated clock edge", "at the last CLK edge", "none");
            #(HALF_PERIOD_NS);
        end
    end

    // Watch the clock gate
    task automatic gated_rise(int view);
        last_gated_rise[view] = $time;
        if (pd === 1'b1) gated_edges_in_power_down++;
        if (!(gated_edge_due && $time == last_rise)) begin
            if (pd === 1'b1) fail(view, check_name, "gated clock", "no edge", "an edge with PD high");
            else fail(view, check_name, "gated clock", "no edge", "an edge");
        end
    endtask

    always @(posedge rtl.clk_gated) gated_rise(0);
    always @(posedge netlist.clk_gated) gated_rise(1);

    // Flag output changes between edges
    task automatic output_change(int view, logic [8:0] seen);
        if ($time != 0 && $time != last_rise && $time != last_pd_change)
            fail(view, check_name, "outputs", "no change between edges", $sformatf("%b", seen));
    endtask

    always @(rtl_outputs) output_change(0, rtl_outputs);
    always @(netlist_outputs) output_change(1, netlist_outputs);

    // Wait for a rising edge into a given cycle
    task automatic reach(int target, logic done);
        int rises;
        rises = 0;
        do begin
            @(posedge clk);
            rises++;
            if (rises > REACH_LIMIT) $fatal(1, "%s: cycle %0d not reached in %0d edges", check_name, target, REACH_LIMIT);
        end while (!(phase == RUNNING && !tracking && cycle == target && read_done == done));
    endtask

    // Pulse PD between edges
    // A pulse with no hold edges lasts 10 ns and sees no CLK edge at all.
    task automatic pulse_pd(int assert_delay, int hold_rises, int release_delay, string where);
        check_name = $sformatf("PD at %s", where);
        #(assert_delay) set_pd(1'b1);
        #1 compare_views({check_name, ", power-down at once"});
        if (hold_rises == 0) begin
            #9 set_pd(1'b0);
        end else begin
            repeat (hold_rises) @(posedge clk);
            #(release_delay) set_pd(1'b0);
        end
        check_name = $sformatf("restart after PD at %s", where);
    endtask

    task automatic sweep_pulse(int index, string where);
        int assert_delay, hold_rises, release_delay;
        assert_delay = index % 4 == 0 ? 5 : index % 4 == 1 ? 20 : index % 4 == 2 ? 30 : 45;
        hold_rises = (index / 4) % 3 == 0 ? 0 : (index / 4) % 3 == 1 ? 1 : 3;
        if (assert_delay == 45 && hold_rises == 0) hold_rises = 1;
        release_delay = (index / 12) % 2 == 0 ? 15 : 40;
        pulse_pd(assert_delay, hold_rises, release_delay,
                 $sformatf("%s +%0d ns, held %0d edges", where, assert_delay, hold_rises));
    endtask

    function automatic int total_failures();
        return failures[0] + failures[1];
    endfunction

    task automatic report_step(string step);
        $display("%s: done, %0d failures so far", step, total_failures());
    endtask

    // Stop the clock for 1 us while PD is high, then restart and release
    typedef enum {NO_EDGE, FALLING, RISING} stop_edge_type;

    task automatic stop_clock(input int cycle, input int pd_delay, input stop_edge_type stop_edge,
                              input int stop_delay, input int edges_after, input int release_delay,
                              input string name, input int periods);
        check_name = name;
        reach(cycle, 1'b1);
        #(pd_delay) set_pd(1'b1);
        if (stop_edge == FALLING) @(negedge clk);
        if (stop_edge == RISING) @(posedge clk);
        #(stop_delay) clock_running = 1'b0;
        #1000 clock_running = 1'b1;
        repeat (edges_after) @(posedge clk);
        #(release_delay) set_pd(1'b0);
        check_name = {"restart after ", name};
        reach(WAKE, 1'b0);
        repeat (periods) reach(PERIOD - 1, 1'b1);
    endtask

    initial begin
        string gains;

        $display("logic bench: read_sequencer, rtl and synthesised netlist side by side");
        clock_running = 1'b1;
        gain = 1'b0;
        wake_gain_mode = ALTERNATE;
        check_name = "power-down at start";
        set_pd(1'b1);

        // Check the table over four reads
        repeat (4) @(posedge clk);
        #20 set_pd(1'b0);
        check_name = "table";
        $display("table: release, then four reads with alternating gain");
        gains = "";
        repeat (4) begin
            reach(WAKE, read_done);
            gains = {gains, gain_taken ? " 4" : " 1"};
            reach(PERIOD - 1, 1'b1);
        end
        $display("table: wake gains%s", gains);
        report_step("table");

        // Pulse PD in every cycle after a complete read
        wake_gain_mode = GAIN_FOUR;
        $display("pd sweep: every cycle of a period after a complete read");
        for (int target = 0; target < PERIOD; target++) begin
            reach(target, 1'b1);
            sweep_pulse(target, $sformatf("cycle %0d after a complete read", target));
        end
        report_step("pd sweep after a complete read");

        // Pulse PD in every cycle from a release to the first complete read
        wake_gain_mode = ALTERNATE;
        $display("pd sweep: every cycle from a release to the first complete read");
        pulse_pd(3, 1, 15, "release +3 ns");
        for (int rises = 1; rises <= 2 + PERIOD; rises++) begin
            repeat (rises) @(posedge clk);
            sweep_pulse(rises, $sformatf("edge %0d after a release", rises));
        end
        report_step("pd sweep before the first complete read");

        // Stop the clock low and high in power-down
        $display("clock stop: CLK stopped low, then high, while PD is high");
        stop_clock(70, 5, FALLING, 5, 5, 20, "PD at cycle 70, clock stopped low", 2);
        stop_clock(105, 30, RISING, 5, 3, 40, "PD at cycle 105, clock stopped high", 1);

        // Assert PD in the high phase and stop the clock at once
        // The latch of the clock gate is closed while CLK is high, so the gated clock stays high
        // through the stop and falls with CLK. It must never rise.
        stop_clock(20, 5, NO_EDGE, 3, 4, 15, "PD at cycle 20 in the high phase, clock stopped high", 1);
        report_step("clock stop");

        // Print the results
        $display("wakes: %0d at gain 1, %0d at gain 4", wakes_at_gain[0], wakes_at_gain[1]);
        $display("gated clock edges with PD high: %0d", gated_edges_in_power_down);
        for (int view = 0; view < 2; view++) begin
            $display("%s: %0d checks, %0d failed", view_name(view), checks[view], failures[view]);
            if (checks[view] == 0) $fatal(1, "%s: no checks made", view_name(view));
        end
        $display("failures = %0d", total_failures());
        $finish;
    end

endmodule
