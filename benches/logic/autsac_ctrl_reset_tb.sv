// Reset test of autsac_ctrl: every output must be a known level after reset, with inputs left unknown.

`timescale 1ns/1ps

module autsac_ctrl_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start;
    logic       dout;
    logic       az, samp, en, ramp_run, half, valid;
    logic [9:0] code;

    autsac_ctrl dut (.*);

    always #10 clk = ~clk;

    function automatic int unknown_bits();
        logic [15:0] outputs;
        int count = 0;
        outputs = {az, samp, en, ramp_run, valid, half, code};
        foreach (outputs[i]) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        return count;
    endfunction

    initial begin
        static int unknown = 0;

        // start and dout stay unknown while reset is held
        rst_n = 1'bx;
        #15 rst_n = 1'b0;
        #1 unknown += unknown_bits();
        repeat (3) @(posedge clk) #1 unknown += unknown_bits();

        // Idle after release, with known inputs
        start = 1'b0;
        dout = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        repeat (4) @(posedge clk) #1 unknown += unknown_bits();

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
