// ---------------------------------------------------------------------------
// issrim_ctl.sv   Issrim enable, READY and trim register
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module issrim_ctl #(
    parameter int OFF_CYCLES   = 16000,   // 1 ms at 16 MHz: vf returns to VDD (RC 219 us at ss_cold)
    parameter int READY_CYCLES = 6400,    // 400 us, the most the specification allows; worst start-up 399.5 us (ss_cold)
    parameter logic [4:0] GAIN_RESET = 5'd20  // the nominal part's gain code
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN_REQ,
    input  logic       LOAD,
    input  logic [4:0] GAIN_IN,
    input  logic [5:0] OFS_IN,
    input  logic       TEST_IN,
    output logic       EN,
    output logic       READY,
    output logic [4:0] TRIM,
    output logic [5:0] OFS,
    output logic       TEST
);

    // one counter serves the off time and the READY count, which never overlap
    localparam int COUNT_BITS = $clog2((OFF_CYCLES > READY_CYCLES ? OFF_CYCLES : READY_CYCLES) + 1);
    localparam logic [COUNT_BITS-1:0] OFF_LOAD   = COUNT_BITS'(OFF_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] READY_LOAD = COUNT_BITS'(READY_CYCLES - 1);

    // reset synchroniser
    // Reset is asserted at once and released on a clock edge, so every flop
    // leaves reset in the same cycle.
    logic reset_meta, reset_n;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // enable request synchroniser
    logic request_meta, request;

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            request_meta <= 1'b0;
            request      <= 1'b0;
        end else begin
            request_meta <= EN_REQ;
            request      <= request_meta;
        end
    end

    // code register and its changes
    logic                  test_next, test_exit, code_change;
    logic [COUNT_BITS-1:0] count;

    assign test_next   = LOAD ? TEST_IN : TEST;
    assign test_exit   = LOAD && TEST && !TEST_IN;
    assign code_change = LOAD && (GAIN_IN != TRIM || OFS_IN != OFS);

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            TRIM <= GAIN_RESET;
            OFS  <= 6'd0;
            TEST <= 1'b0;
        end else if (LOAD) begin
            TRIM <= GAIN_IN;
            OFS  <= OFS_IN;
            TEST <= TEST_IN;
        end
    end

    // enable, off timer and READY count
    // Leaving TEST is a disable: vf still holds the trim point's current, so
    // the filter needs the whole off time before the next start.
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            EN    <= 1'b0;
            READY <= 1'b0;
            count <= OFF_LOAD;
        end else if (EN) begin
            if (!request || test_exit) begin
                EN    <= 1'b0;
                READY <= 1'b0;
                count <= OFF_LOAD;
            end else if (code_change) begin
                READY <= 1'b0;
                count <= READY_LOAD;
            end else if (count != '0) begin
                READY <= 1'b0;
                count <= count - 1'b1;
            end else begin
                READY <= !test_next;
            end
        end else begin
            READY <= 1'b0;
            if (count != '0) begin
                count <= count - 1'b1;
            end else if (request) begin
                EN    <= 1'b1;
                count <= READY_LOAD;
            end
        end
    end

endmodule
