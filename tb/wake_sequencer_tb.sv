// Self-checking testbench and reset test of the wake-up sequencer
`timescale 1ns/1ps

module wake_sequencer_tb;

    localparam int HALF_PERIOD = 50;

    logic       clk = 1'b0;
    logic       clock_on = 1'b1;
    logic       rst_n = 1'b1;
    logic       pd = 1'b0;
    logic       fast = 1'b0;
    logic [7:0] wait_bias = 8'd0;
    logic [7:0] wait_gate = 8'd0;
    logic       bias_en, gate_en, fast_en, rdy;
    logic       taken_mode;
    logic [2:0][1:0] fast_seen = '0;

    int failures = 0;
    int unknown_outputs = 0;
    bit reset_applied = 1'b0;

    wake_sequencer dut (
        .clk(clk), .rst_n(rst_n), .pd(pd), .fast(fast), .wait_bias(wait_bias), .wait_gate(wait_gate),
        .bias_en(bias_en), .gate_en(gate_en), .fast_en(fast_en), .rdy(rdy)
    );

    // 10 MHz clock that can be held low
    always #HALF_PERIOD clk = clock_on ? ~clk : clk;

    // unknown outputs once reset is applied
    function automatic int unknown_count();
        return int'($isunknown(bias_en)) + int'($isunknown(gate_en)) + int'($isunknown(fast_en))
            + int'($isunknown(rdy));
    endfunction

    always @(negedge rst_n) begin
        #1;
        reset_applied = 1'b1;
        unknown_outputs += unknown_count();
    end

    always @(negedge clk)
        if (reset_applied)
            unknown_outputs += unknown_count();

    function automatic logic [1:0] value_bit(input logic value);
        return value ? 2'b10 : 2'b01;
    endfunction

    // Values FAST took since each of the last three falling edges, a bit for each value.
    // Rolling on the falling edge keeps a change at a rising edge inside the oldest set.
    always @(fast)
        fast_seen = fast_seen | {3{value_bit(fast)}};

    always @(negedge clk)
        fast_seen = {fast_seen[1:0], value_bit(fast)};

    // FAST_EN is low asleep and holds the mode taken on waking until power-down
    task automatic check(input logic [2:0] expected, input string what);
        logic expected_mode = (expected == 3'b000) ? 1'b0 : taken_mode;
        if ({rdy, gate_en, bias_en} !== expected || fast_en !== expected_mode) begin
            failures++;
            $display("FAIL at %0t ns: %s, outputs %b fast_en %b, expected %b fast_en %b", $time, what,
                     {rdy, gate_en, bias_en}, fast_en, expected, expected_mode);
        end
    endtask

    // On the edge that leaves SLEEP, FAST_EN must hold a value that FAST had since the
    // falling edge before the synchroniser's first sample.
    task automatic take_mode(input string what);
        if ($isunknown(fast_en) || (fast_seen[2] & value_bit(fast_en)) == 2'b00) begin
            failures++;
            $display("FAIL at %0t ns: %s, fast_en %b, a value FAST did not take in the window", $time,
                     what, fast_en);
        end
        taken_mode = fast_en;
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
            if (edge_number == 3)
                take_mode(what);
            check(expected, what);
        end
    endtask

    task automatic release_power_down(input int bias_wait, input int gate_wait, input logic mode);
        wait_bias = bias_wait[7:0];
        wait_gate = gate_wait[7:0];
        fast = mode;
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

    task automatic full_wake(input int bias_wait, input int gate_wait, input logic mode);
        release_power_down(bias_wait, gate_wait, mode);
        follow_wake(bias_wait, gate_wait, 0);
        enter_power_down($sformatf("sleep after wake %0d/%0d", bias_wait, gate_wait));
    endtask

    // Wakes up to the given edge, stops the clock, and asserts and releases
    // power-down with no clock. The sequence must then restart on the clock.
    task automatic stopped_clock_power_down(input int stop_edge, input string state_name);
        release_power_down(2, 3, 1'b1);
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

    // Flips FAST at rising edge change_edge after the release, so the synchroniser
    // may take either value. FAST_EN must then hold one of them until power-down.
    task automatic mode_change_on_wake(input logic mode, input int change_edge);
        string what = $sformatf("sleep after FAST from %b at edge %0d", mode, change_edge);
        release_power_down(2, 2, mode);
        fork
            begin
                repeat (change_edge) @(posedge clk);
                fast = ~mode;
            end
        join_none
        follow_wake(2, 2, 0);
        enter_power_down(what);
    endtask

    // Toggles FAST in READY, on rising edges and between them, and leaves it
    // inverted for longer than the synchroniser. Only the next wake takes it.
    task automatic mode_toggle_in_ready(input logic mode);
        string what = $sformatf("FAST toggled in READY from %b", mode);
        release_power_down(4, 4, mode);
        follow_wake(4, 4, 0);
        for (int toggle = 0; toggle < 6; toggle++) begin
            @(posedge clk);
            fast = ~fast;
            #1;
            check(3'b111, what);
            #HALF_PERIOD;
            fast = ~fast;
            #1;
            check(3'b111, what);
        end
        fast = ~mode;
        repeat (4) @(posedge clk);
        #1;
        check(3'b111, what);
        enter_power_down({"sleep after ", what});
        full_wake(4, 4, ~mode);
    endtask

    initial begin
        $timeformat(-9, 0, "", 0);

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
        fast = 1'b1;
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
        full_wake(0, 0, 1'b0);
        full_wake(1, 1, 1'b1);
        full_wake(255, 255, 1'b0);
        full_wake(0, 255, 1'b1);
        full_wake(255, 0, 1'b0);
        full_wake(1, 0, 1'b1);
        full_wake(25, 35, 1'b1);
        full_wake(35, 25, 1'b0);

        // power-down in each state, with the clock running
        release_power_down(4, 4, 1'b1);
        follow_wake(4, 4, 1);
        enter_power_down("power-down in SLEEP during synchronisation");
        release_power_down(4, 4, 1'b1);
        follow_wake(4, 4, 4);
        enter_power_down("power-down in BIAS");
        release_power_down(4, 4, 1'b1);
        follow_wake(4, 4, 9);
        enter_power_down("power-down in SETTLE");
        release_power_down(4, 4, 1'b1);
        follow_wake(4, 4, 0);
        enter_power_down("power-down in READY");

        // a power-down pulse shorter than a clock cycle
        release_power_down(4, 4, 1'b1);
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

        // FAST flipped within the synchroniser window, up to the edge that leaves SLEEP
        for (int change_edge = 1; change_edge <= 3; change_edge++) begin
            mode_change_on_wake(1'b0, change_edge);
            mode_change_on_wake(1'b1, change_edge);
        end

        // FAST toggled in READY
        mode_toggle_in_ready(1'b0);
        mode_toggle_in_ready(1'b1);

        // asleep for a while with the clock running and FAST held high
        full_wake(4, 4, 1'b1);
        repeat (20) begin
            @(posedge clk);
            #1;
            check(3'b000, "asleep with FAST high");
        end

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
