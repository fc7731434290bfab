// Conversion control and counter of one Autsac channel.
// A start request runs auto-zero (az, samp) for 32 clocks, the release and preset phases, then the count
// phase, in which en and ramp_run are high and the latch is strobed on both clock edges. DOUT is caught on
// the falling edge (decision of rising strobe k) and on the next rising edge (decision of the falling strobe
// after it), and the state machine reads both a clock later, two clocks behind the strobes. The first strobe
// that returned 1 is stored as code = k with half = 0 (rising) or half = 1 (falling), and a count with no
// crossing saturates at code 1023 with half = 1.

`timescale 1ns/1ps

module autsac_ctrl #(
    parameter int AZ_CYCLES      = 32,
    parameter int RELEASE_CYCLES = 28,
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
    output logic       half,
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
    localparam int FILL_CYCLES = 2;

    state_t     state;
    logic [5:0] phase_count;
    logic [9:0] pair;

    // DOUT capture
    // Both flops take dout straight from the pin, with no logic in front. A falling strobe's decision has
    // only about 5 ns to the next rising edge, so nothing else may hang on it in that cycle.
    logic dout_falling_edge;
    logic dout_rising_edge;
    logic rising_decision;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) dout_falling_edge <= 1'b0;
        else        dout_falling_edge <= dout;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dout_rising_edge <= 1'b0;
            rising_decision  <= 1'b0;
        end else begin
            dout_rising_edge <= dout;
            rising_decision  <= dout_falling_edge;
        end
    end

    // Phase sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            phase_count <= '0;
            pair        <= '0;
            code        <= '0;
            half        <= 1'b0;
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
                        state       <= COUNT;
                        phase_count <= '0;
                        pair        <= '0;
                    end else begin
                        phase_count <= phase_count + 6'd1;
                    end
                end

                // The decisions of rising strobe k and of the falling strobe after it are read together at
                // rising edge k + 2. The rising one came first, so it wins when both returned 1.
                COUNT: begin
                    if (phase_count != 6'(FILL_CYCLES)) begin
                        phase_count <= phase_count + 6'd1;
                    end else if (rising_decision || dout_rising_edge || pair == 10'(LAST_STROBE)) begin
                        state <= IDLE;
                        code  <= pair;
                        half  <= !rising_decision;
                        valid <= 1'b1;
                    end else begin
                        pair <= pair + 10'd1;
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

    // Strobe enable, moved on the falling edge
    // The latch takes a new en only between its strobe pulses, so the rising edge after en rises is
    // strobe 0. en falls at the falling edge after rising strobe 1023 at the latest, so the ramp stops
    // within its 1024 counts while the last two decision pairs are still on their way to the state
    // machine. pair reads k - 1 after rising edge k once the fill is over.
    logic strobes_left;

    assign strobes_left = (state == COUNT) && pair < 10'(LAST_STROBE - 1);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en       <= 1'b0;
            ramp_run <= 1'b0;
        end else begin
            en       <= strobes_left;
            ramp_run <= strobes_left;
        end
    end

endmodule
