// Read sequencer reset test

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam int HALF_PERIOD_NS = 25;
    localparam int CYCLES_AFTER_RELEASE = 320;

    logic clk;
    logic clock_stopped_enable;
    logic pd_clocked;
    logic pd_stopped;
    logic gain;
    wire  clk_stopped = clk & clock_stopped_enable;

    wire [8:0] outputs[2];
    bit        unknown_seen[2][9];
    int        samples;

    // One copy powers up with the clock running and PD low, the other with the clock stopped.
    read_sequencer clocked (
        .clk(clk), .pd(pd_clocked), .gain,
        .en(outputs[0][8]), .sel(outputs[0][7]), .rst(outputs[0][6]), .tx(outputs[0][5]),
        .clamp(outputs[0][4]), .shr(outputs[0][3]), .shs(outputs[0][2]), .g4(outputs[0][1]),
        .valid(outputs[0][0])
    );

    read_sequencer stopped (
        .clk(clk_stopped), .pd(pd_stopped), .gain,
        .en(outputs[1][8]), .sel(outputs[1][7]), .rst(outputs[1][6]), .tx(outputs[1][5]),
        .clamp(outputs[1][4]), .shr(outputs[1][3]), .shs(outputs[1][2]), .g4(outputs[1][1]),
        .valid(outputs[1][0])
    );

    function automatic string copy_name(int copy);
        if (copy == 0) return "clock running at power-up";
        return "clock stopped at power-up";
    endfunction

    `include "output_names.svh"

    // Test a bit for X or Z
    // Icarus 13 gives a wrong $isunknown on a bit of an array word picked by variables, so the bits
    // are compared one by one.
    function automatic bit unknown(logic value);
        return value !== 1'b0 && value !== 1'b1;
    endfunction

    function automatic int unknown_count(int copy);
        logic [8:0] word;
        int count;
        word = outputs[copy];
        count = 0;
        for (int index = 0; index < 9; index++)
            if (unknown(word[index])) count++;
        return count;
    endfunction

    // Count outputs that are X or Z
    // Each output counts once, at its first unknown sample after PD.
    task automatic check_known(int copy, string when);
        logic [8:0] word;
        word = outputs[copy];
        samples++;
        for (int index = 8; index >= 0; index--) begin
            if (unknown(word[index]) && !unknown_seen[copy][index]) begin
                unknown_seen[copy][index] = 1'b1;
                $display("UNKNOWN %s, %s at %0d ns: %s is %b",
                         copy_name(copy), when, $time, output_name(index), word[index]);
            end
        end
    endtask

    task automatic check_both(string when);
        check_known(0, when);
        check_known(1, when);
    endtask

    function automatic int total_unknown();
        int count;
        count = 0;
        for (int copy = 0; copy < 2; copy++)
            for (int index = 0; index < 9; index++)
                if (unknown_seen[copy][index]) count++;
        return count;
    endfunction

    initial begin
        clk = 1'b0;
        forever #(HALF_PERIOD_NS) clk = !clk;
    end

    initial begin
        $display("reset test: synthesised netlist, flip-flops left unknown");
        clock_stopped_enable = 1'b0;
        pd_clocked = 1'b0;
        pd_stopped = 1'b0;
        gain = 1'b1;

        // Confirm unknown outputs before reset
        // Without unknown outputs here the test would show nothing, so it stops with an error.
        #2;
        for (int copy = 0; copy < 2; copy++) begin
            $display("before reset: %0d of 9 outputs unknown, %s", unknown_count(copy), copy_name(copy));
            if (unknown_count(copy) == 0) $fatal(1, "%s: outputs known before reset", copy_name(copy));
        end

        // Assert PD with the clock stopped
        #3 pd_stopped = 1'b1;
        #1 check_known(1, "at once after PD");

        // Assert PD with the clock running
        repeat (4) @(posedge clk);
        #5 pd_clocked = 1'b1;
        #1 check_known(0, "at once after PD");
        $display("after PD: %0d outputs unknown so far", total_unknown());

        // Hold PD while the clock runs
        @(negedge clk);
        #10 clock_stopped_enable = 1'b1;
        repeat (6) begin
            @(posedge clk);
            #10 check_both("PD high, clock running");
            #25 check_both("PD high, clock running");
        end

        // Release and watch the first read
        @(posedge clk);
        #20;
        pd_clocked = 1'b0;
        pd_stopped = 1'b0;
        #1 check_both("at the release");
        for (int cycle = 1; cycle <= CYCLES_AFTER_RELEASE; cycle++) begin
            @(posedge clk);
            #10 check_both($sformatf("edge %0d after the release", cycle));
            #25 check_both($sformatf("edge %0d after the release", cycle));
        end
        $display("after release: %0d cycles sampled, %0d samples in all", CYCLES_AFTER_RELEASE, samples);

        $display("unknown_outputs = %0d", total_unknown());
        $finish;
    end

endmodule
