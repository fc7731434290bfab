// Self-checking testbench of autsac_ctrl against a reference model of the conversion sequence.

`timescale 1ns/1ps

module autsac_ctrl_tb;

    localparam real PERIOD = 20.0;
    localparam int  NEVER  = 100000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       dout = 1'b0;
    logic       az, samp, en, ramp_run, valid;
    logic [9:0] code;

    int failures = 0;
    int crossing = NEVER;
    int strobe_index = -1;
    int strobes_seen = 0;

    autsac_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Latch model: decides on every rising edge with en high, cleared while en is low
    always @(posedge clk) begin
        if (en) begin
            strobe_index = strobe_index + 1;
            strobes_seen = strobes_seen + 1;
            dout <= #3 (strobe_index >= crossing);
        end
    end

    always @(negedge en) begin
        strobe_index = -1;
        dout <= #1 1'b0;
    end

    task automatic flag(input string what);
        failures++;
        $display("FAIL at %0t: %s", $time, what);
    endtask

    // en and ramp_run move only while clk is low
    always @(en or ramp_run) begin
        if (rst_n && clk) flag("en or ramp_run moved while clk was high");
        if (en !== ramp_run) flag("ramp_run differs from en");
    end

    // en stays low outside the count phase
    always @(posedge clk) begin
        if (rst_n && en && (az || samp)) flag("en high during auto-zero");
    end

    // One conversion against the reference sequence
    task automatic convert(input int target, input int expected_code);
        int cycles;

        crossing = target;
        strobes_seen = 0;
        @(negedge clk) start = 1'b1;
        @(posedge clk) #1;
        start = 1'b0;

        // Count clocks by the level just after each rising edge
        cycles = 0;
        while (az) begin
            cycles++;
            if (samp !== az) flag("samp differs from az");
            if (en) flag("en high during auto-zero");
            @(posedge clk) #1;
        end
        if (cycles != 32) flag($sformatf("auto-zero lasted %0d clocks, expected 32", cycles));

        // Release and preset: 24 clocks from az falling to strobe 0
        cycles = 0;
        while (!en && cycles <= 40) begin
            cycles++;
            @(posedge clk) #1;
        end
        if (cycles != 24) flag($sformatf("strobe 0 came %0d clocks after auto-zero, expected 24", cycles));

        wait (valid === 1'b1 || !rst_n);
        if (code !== 10'(expected_code))
            flag($sformatf("crossing at strobe %0d gave code %0d, expected %0d", target, code, expected_code));
        @(negedge clk);
        @(negedge clk);
        if (en) flag("en still high after the code was stored");

        // The decision of strobe k is stored at strobe k + 1, and with no crossing the count stops
        // after strobe 1024, so the code saturates instead of wrapping.
        if (strobes_seen != expected_code + 2)
            flag($sformatf("crossing at strobe %0d took %0d strobes, expected %0d", target, strobes_seen, expected_code + 2));
    endtask

    initial begin
        int seed = 7;
        int target;
        int list[11] = '{0, 1, 2, 63, 64, 500, 1021, 1022, 1023, 1024, NEVER};

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);

        foreach (list[i]) convert(list[i], (list[i] > 1023) ? 1023 : list[i]);

        // Back-to-back conversions, the second crossing earlier than the first
        convert(700, 700);
        convert(5, 5);

        repeat (20) begin
            target = $urandom(seed) % 1100;
            seed = seed + 1;
            convert(target, (target > 1023) ? 1023 : target);
        end

        // Reset in the middle of a count phase
        crossing = 600;
        @(negedge clk) start = 1'b1;
        @(posedge en);
        start = 1'b0;
        repeat (100) @(posedge clk);
        #3 rst_n = 1'b0;
        #1;
        if (az || samp || en || ramp_run || valid) flag("outputs not cleared by reset");
        @(negedge clk) rst_n = 1'b1;
        convert(42, 42);

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(PERIOD * 60000);
        flag("time-out");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
