// Conversion control and 10-bit counter of one Autsac channel.
// A start request runs auto-zero (az, samp) for 32 clocks, a 20-clock release and a 4-clock preset, then
// the count phase, in which en and ramp_run are high and the latch is strobed on every rising edge. The
// decision of strobe k arrives at edge k + 1, so the counter stores k, the index of the first strobe that
// returned 1, and saturates at 1023 when no strobe does. en and ramp_run change on the falling edge, so the
// latch never sees en move while clk is high and strobe 0 is the first rising edge with en high.

`timescale 1ns/1ps

module autsac_ctrl #(
    parameter int AZ_CYCLES      = 32,
    parameter int RELEASE_CYCLES = 20,
    parameter int PRESET_CYCLES  = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       dout,
    output logic       az,
    output logic       samp,
    output logic       en,
    output logic       ramp_run,
    output logic [9:0] code,
    output logic       valid
);

    typedef enum logic [2:0] {
        IDLE,
        AUTOZERO,
        RELEASE,
        PRESET,
        COUNT
    } state_t;

    localparam int LAST_STROBE = 1023;

    state_t     state;
    logic [5:0] phase_count;
    logic [9:0] strobe;
    logic       armed;

    // Phase sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            phase_count <= '0;
            strobe      <= '0;
            armed       <= 1'b0;
            code        <= '0;
            valid       <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        state       <= AUTOZERO;
                        phase_count <= '0;
                        valid       <= 1'b0;
                    end
                end

                AUTOZERO: begin
                    if (phase_count == 6'(AZ_CYCLES - 1)) begin
                        state       <= RELEASE;
                        phase_count <= '0;
                    end else begin
                        phase_count <= phase_count + 6'd1;
                    end
                end

                RELEASE: begin
                    if (phase_count == 6'(RELEASE_CYCLES - 1)) begin
                        state       <= PRESET;
                        phase_count <= '0;
                    end else begin
                        phase_count <= phase_count + 6'd1;
                    end
                end

                // The last preset cycle is spent in COUNT with en rising at its falling edge.
                PRESET: begin
                    if (phase_count == 6'(PRESET_CYCLES - 2)) begin
                        state  <= COUNT;
                        strobe <= '0;
                        armed  <= 1'b0;
                    end else begin
                        phase_count <= phase_count + 6'd1;
                    end
                end

                COUNT: begin
                    if (!armed) begin
                        armed  <= 1'b1;
                        strobe <= '0;
                    end else if (dout || strobe == 10'(LAST_STROBE)) begin
                        state <= IDLE;
                        armed <= 1'b0;
                        code  <= strobe;
                        valid <= 1'b1;
                    end else begin
                        strobe <= strobe + 10'd1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // Auto-zero and track
    logic autozero_next;

    assign autozero_next = (state == IDLE && start)
                        || (state == AUTOZERO && phase_count != 6'(AZ_CYCLES - 1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            az   <= 1'b0;
            samp <= 1'b0;
        end else begin
            az   <= autozero_next;
            samp <= autozero_next;
        end
    end

    // Strobe enable, moved while clk is low
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en       <= 1'b0;
            ramp_run <= 1'b0;
        end else begin
            en       <= (state == COUNT);
            ramp_run <= (state == COUNT);
        end
    end

endmodule
