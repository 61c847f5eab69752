// Self-checking testbench and reset test of the wake-up sequencer
`timescale 1ns/1ps

module wake_sequencer_tb;

    localparam int HALF_PERIOD = 50;

    logic       clk = 1'b0;
    logic       clock_on = 1'b1;
    logic       rst_n = 1'b1;
    logic       pd = 1'b0;
    logic [7:0] wait_bias = 8'd0;
    logic [7:0] wait_gate = 8'd0;
    logic       bias_en, gate_en, rdy;

    int failures = 0;
    int unknown_outputs = 0;
    bit reset_applied = 1'b0;

    wake_sequencer dut (
        .clk(clk), .rst_n(rst_n), .pd(pd), .wait_bias(wait_bias), .wait_gate(wait_gate),
        .bias_en(bias_en), .gate_en(gate_en), .rdy(rdy)
    );

    // 10 MHz clock that can be held low
    always #HALF_PERIOD clk = clock_on ? ~clk : clk;

    // unknown outputs once reset is applied
    function automatic int unknown_count();
        return int'($isunknown(bias_en)) + int'($isunknown(gate_en)) + int'($isunknown(rdy));
    endfunction

    always @(negedge rst_n) begin
        #1;
        reset_applied = 1'b1;
        unknown_outputs += unknown_count();
    end

    always @(negedge clk)
        if (reset_applied)
            unknown_outputs += unknown_count();

    task automatic check(input logic [2:0] expected, input string what);
        if ({rdy, gate_en, bias_en} !== expected) begin
            failures++;
            $display("FAIL at %0t ns: %s, outputs %b, expected %b", $time, what,
                     {rdy, gate_en, bias_en}, expected);
        end
    endtask

    // Checks the outputs after each rising edge from the release of power-down.
    // The last edge checked is stop_edge, or three edges into READY when it is 0.
    task automatic follow_wake(input int bias_wait, input int gate_wait, input int stop_edge);
        int bias_cycles = (bias_wait == 0) ? 1 : bias_wait;
        int gate_cycles = (gate_wait == 0) ? 1 : gate_wait;
        int last_edge = (stop_edge > 0) ? stop_edge : 3 + bias_cycles + gate_cycles + 3;
        logic [2:0] expected;
        string what;
        for (int edge_number = 1; edge_number <= last_edge; edge_number++) begin
            @(posedge clk);
            #1;
            if (edge_number < 3)
                expected = 3'b000;
            else if (edge_number < 3 + bias_cycles)
                expected = 3'b001;
            else if (edge_number < 3 + bias_cycles + gate_cycles)
                expected = 3'b011;
            else
                expected = 3'b111;
            what = $sformatf("wake %0d/%0d edge %0d", bias_wait, gate_wait, edge_number);
            check(expected, what);
        end
    endtask

    task automatic release_power_down(input int bias_wait, input int gate_wait);
        wait_bias = bias_wait[7:0];
        wait_gate = gate_wait[7:0];
        @(negedge clk);
        pd = 1'b0;
    endtask

    task automatic enter_power_down(input string what);
        #10;
        pd = 1'b1;
        #1;
        check(3'b000, what);
        @(negedge clk);
        check(3'b000, what);
    endtask

    task automatic full_wake(input int bias_wait, input int gate_wait);
        release_power_down(bias_wait, gate_wait);
        follow_wake(bias_wait, gate_wait, 0);
        enter_power_down($sformatf("sleep after wake %0d/%0d", bias_wait, gate_wait));
    endtask

    // Wakes up to the given edge, stops the clock, and asserts and releases
    // power-down with no clock. The sequence must then restart on the clock.
    task automatic stopped_clock_power_down(input int stop_edge, input string state_name);
        release_power_down(2, 3);
        follow_wake(2, 3, stop_edge);
        @(negedge clk);
        clock_on = 1'b0;
        #400;
        pd = 1'b1;
        #1;
        check(3'b000, {"power-down in ", state_name, " with the clock stopped"});
        #400;
        pd = 1'b0;
        #400;
        check(3'b000, {"release in ", state_name, " with the clock stopped"});
        clock_on = 1'b1;
        follow_wake(2, 3, 0);
        enter_power_down("sleep after the stopped clock");
    endtask

    initial begin
        // outputs are unknown until the first reset
        repeat (2) @(posedge clk);
        #20;
        rst_n = 1'b0;
        pd = 1'b1;
        #1;
        check(3'b000, "reset applied");
        repeat (3) @(posedge clk);
        #1;
        check(3'b000, "in reset");

        // reset release alone goes through the synchroniser
        @(negedge clk);
        pd = 1'b0;
        wait_bias = 8'd2;
        wait_gate = 8'd2;
        #20;
        rst_n = 1'b1;
        follow_wake(2, 2, 0);
        #10;
        rst_n = 1'b0;
        #1;
        check(3'b000, "reset in READY");
        pd = 1'b1;
        #20;
        rst_n = 1'b1;

        // counts of 0, 1 and 255, and unequal pairs both ways
        full_wake(0, 0);
        full_wake(1, 1);
        full_wake(255, 255);
        full_wake(0, 255);
        full_wake(255, 0);
        full_wake(1, 0);
        full_wake(25, 35);
        full_wake(35, 25);

        // power-down in each state, with the clock running
        release_power_down(4, 4);
        follow_wake(4, 4, 1);
        enter_power_down("power-down in SLEEP during synchronisation");
        release_power_down(4, 4);
        follow_wake(4, 4, 4);
        enter_power_down("power-down in BIAS");
        release_power_down(4, 4);
        follow_wake(4, 4, 9);
        enter_power_down("power-down in SETTLE");
        release_power_down(4, 4);
        follow_wake(4, 4, 0);
        enter_power_down("power-down in READY");

        // a power-down pulse shorter than a clock cycle
        release_power_down(4, 4);
        follow_wake(4, 4, 0);
        #10;
        pd = 1'b1;
        #5;
        pd = 1'b0;
        #1;
        check(3'b000, "short power-down pulse in READY");
        follow_wake(4, 4, 0);
        enter_power_down("sleep after the short pulse");

        // power-down in each state, with the clock stopped
        stopped_clock_power_down(1, "SLEEP");
        stopped_clock_power_down(3, "BIAS");
        stopped_clock_power_down(6, "SETTLE");
        stopped_clock_power_down(10, "READY");

        // asleep for a while with the clock running
        repeat (20) @(posedge clk);
        #1;
        check(3'b000, "asleep");

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

    // The whole bench takes about 150 us, so a run past 1 ms has hung.
    initial begin
        #1_000_000;
        $display("timeout at %0t ns", $time);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures + 1);
        $fatal(1);
    end

endmodule
