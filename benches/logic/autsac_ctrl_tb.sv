// Self-checking testbench of autsac_ctrl against a reference model of the conversion sequence.

`timescale 1ns/1ps

module autsac_ctrl_tb;

    localparam real PERIOD      = 20.0;
    localparam int  NEVER       = 100000;
    localparam int  HALF_COUNTS = 2048;
    localparam int  RELEASE_AND_PRESET = 32;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       dout = 1'b0;
    logic       az, samp, en, ramp_run, half, valid;
    logic [9:0] code;

    int  failures = 0;
    int  crossing = NEVER;
    int  lone_one = NEVER;
    real decide_ns = 3.0;
    int  strobe_index = -1;
    int  strobes_seen = 0;

    autsac_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // d_cosim wrapper on the same inputs, which must give the same outputs in its fixed order
    logic [15:0] cosim_outputs;

    autsac_ctrl_cosim cosim (.inputs({clk, rst_n, start, dout}), .outputs(cosim_outputs));

    always @(clk) begin
        #2;
        if (cosim_outputs !== {az, samp, en, ramp_run, valid, half, code})
            flag($sformatf("cosim wrapper gives %b against %b", cosim_outputs,
                           {az, samp, en, ramp_run, valid, half, code}));
    end

    // Decision of the strobe at half count h (2 k for rising edge k, 2 k + 1 for the falling edge after it)
    function automatic logic decision(input int h);
        return h >= crossing || h == lone_one;
    endfunction

    // Latch model
    // A strobe fires at either clock edge if en was high before that edge, and its decision appears
    // decide_ns later and is held until the next one. The strobe reads en in the active region, before
    // the control logic's own update at the same edge.
    always @(clk) begin
        if (en) begin
            strobe_index = strobe_index + 1;
            strobes_seen = strobes_seen + 1;
            dout <= #(decide_ns) decision(strobe_index);
        end
    end

    // A low en puts the latch to rest, which clears dout after the last strobe's decision.
    always @(negedge en) begin
        strobe_index = -1;
        dout <= #(decide_ns + 1.0) 1'b0;
    end

    task automatic flag(input string what);
        failures++;
        if (failures <= 20) $display("FAIL at %0t: %s", $time, what);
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

    // Reference model: the first strobe that returned 1, else code 1023 with half 1
    task automatic expected(output int expected_code, output logic expected_half);
        expected_code = 1023;
        expected_half = 1'b1;
        for (int h = 0; h < HALF_COUNTS; h++) begin
            if (decision(h)) begin
                expected_code = h / 2;
                expected_half = h % 2;
                return;
            end
        end
    endtask

    // One conversion against the reference sequence
    task automatic convert(input int target, input int lone = NEVER, input real delay_ns = 3.0);
        int   cycles;
        int   expected_code;
        logic expected_half;
        int   expected_strobes;
        string name;

        crossing = target;
        lone_one = lone;
        decide_ns = delay_ns;
        expected(expected_code, expected_half);
        name = $sformatf("crossing at half count %0d", target);
        if (lone != NEVER) name = $sformatf("%s with a lone 1 at %0d", name, lone);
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

        // Release and preset from az falling to strobe 0
        cycles = 0;
        while (!en && cycles <= 60) begin
            cycles++;
            @(posedge clk) #1;
        end
        if (cycles != RELEASE_AND_PRESET)
            flag($sformatf("strobe 0 came %0d clocks after auto-zero, expected %0d", cycles, RELEASE_AND_PRESET));

        wait (valid === 1'b1 || !rst_n);
        if (code !== 10'(expected_code) || half !== expected_half)
            flag($sformatf("%s: code %0d half %b, expected %0d half %b", name, code, half,
                           expected_code, expected_half));
        @(negedge clk);
        @(negedge clk);
        if (en) flag("en still high after the code was stored");

        // The pair of strobe k is read at rising edge k + 2 and en falls at the next falling edge, so
        // both strobes of k + 1 and k + 2 fire too. The count stops after the falling strobe of 1023
        // whatever the decisions, so the ramp never runs past the 1024 counts.
        expected_strobes = 2 * (expected_code + 3);
        if (expected_strobes > HALF_COUNTS) expected_strobes = HALF_COUNTS;
        if (strobes_seen != expected_strobes)
            flag($sformatf("%s took %0d strobes, expected %0d", name, strobes_seen, expected_strobes));
    endtask

    initial begin
        static int seed = 7;
        static int crossings[16] = '{0, 1, 2, 3, 126, 127, 1000, 1001,
                                     2042, 2043, 2044, 2045, 2046, 2047, 2048, NEVER};
        int target;

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);

        // First and last strobes of the window on both edges, then saturation
        foreach (crossings[i]) convert(crossings[i]);

        // Back-to-back conversions, the second crossing earlier than the first
        convert(1401);
        convert(10);

        // A lone 1 on one edge, the other edge of that count returning 0
        convert(900, 301);
        convert(900, 300);
        convert(NEVER, 2047);
        convert(NEVER, 2046);
        convert(NEVER, 0);

        // Decisions just after the strobe edge and at the latest the timing allows
        convert(555, NEVER, 1.0);
        convert(556, NEVER, 1.0);
        convert(555, NEVER, 8.0);
        convert(556, NEVER, 8.0);
        convert(800, 233, 8.0);
        convert(800, 233, 1.0);

        repeat (20) begin
            target = $urandom(seed) % 2200;
            seed = seed + 1;
            convert(target);
        end

        // Reset in the middle of a count phase
        crossing = 1200;
        lone_one = NEVER;
        @(negedge clk) start = 1'b1;
        @(posedge en);
        start = 1'b0;
        repeat (100) @(posedge clk);
        #3 rst_n = 1'b0;
        #1;
        if (az || samp || en || ramp_run || valid || half || code != 0) flag("outputs not cleared by reset");
        @(negedge clk) rst_n = 1'b1;
        convert(85);

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(PERIOD * 100000);
        flag("time-out");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
