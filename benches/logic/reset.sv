// ---------------------------------------------------------------------------
// reset.sv   reset test of issrim_ctl with unknown inputs
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_test;

    localparam real PERIOD = 62.5;

    logic       CLK, RST_N, EN_REQ, LOAD, TEST_IN;
    logic [4:0] GAIN_IN;
    logic [5:0] OFS_IN;
    wire        EN, READY, TEST;
    wire  [4:0] TRIM;
    wire  [5:0] OFS;

    issrim_ctl dut (
        .CLK(CLK), .RST_N(RST_N), .EN_REQ(EN_REQ), .LOAD(LOAD),
        .GAIN_IN(GAIN_IN), .OFS_IN(OFS_IN), .TEST_IN(TEST_IN),
        .EN(EN), .READY(READY), .TRIM(TRIM), .OFS(OFS), .TEST(TEST));

    wire [13:0] outputs = {EN, READY, TRIM, OFS, TEST};

    logic [13:0] unknown_mask = '0;
    int          failures     = 0;
    int          checks       = 0;

    function automatic string bit_name(input int bit_index);
        if (bit_index == 13) return "EN";
        if (bit_index == 12) return "READY";
        if (bit_index >= 7)  return $sformatf("TRIM[%0d]", bit_index - 7);
        if (bit_index >= 1)  return $sformatf("OFS[%0d]", bit_index - 1);
        return "TEST";
    endfunction

    // output bits that are x or z, and the reset values
    task automatic sample(input string where, input logic reset_values);
        for (int bit_index = 0; bit_index < 14; bit_index++) begin
            checks++;
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                if (!unknown_mask[bit_index])
                    $display("FAIL %s unknown %s", bit_name(bit_index), where);
                unknown_mask[bit_index] = 1'b1;
            end
        end
        if (reset_values) begin
            checks++;
            if (outputs !== {1'b0, 1'b0, 5'd20, 6'd0, 1'b0}) begin
                failures++;
                $display("FAIL %s: outputs %b, not the reset values", where, outputs);
            end
        end
    endtask

    task automatic clocks(input int count);
        repeat (count) begin
            #(PERIOD / 2) CLK = 1'b1;
            #(PERIOD / 2) CLK = 1'b0;
        end
    endtask

    initial begin
        {CLK, RST_N, EN_REQ, LOAD, TEST_IN, GAIN_IN, OFS_IN} = 'x;

        // asserted with every input unknown, clock unknown too
        #10 RST_N = 1'b0;
        #10 sample("in reset, inputs and clock unknown", 1'b1);

        CLK = 1'b0;
        clocks(4);
        sample("in reset, clocked, inputs unknown", 1'b1);

        {EN_REQ, LOAD, TEST_IN, GAIN_IN, OFS_IN} = '0;
        clocks(4);
        sample("in reset, inputs known", 1'b1);

        // released
        #5 RST_N = 1'b1;
        clocks(3);
        sample("after release", 1'b1);

        EN_REQ = 1'b1;
        clocks(100);
        sample("after release, enable requested", 1'b1);

        clocks(16000 + 6400 + 10);
        sample("after release, off time and READY count run", 1'b0);
        checks++;
        if (!(EN === 1'b1 && READY === 1'b1)) begin
            failures++;
            $display("FAIL EN %b READY %b after the off time and the READY count", EN, READY);
        end

        $display("unknown_outputs = %0d", $countones(unknown_mask));
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("end of test");
        $finish;
    end

endmodule
