// ---------------------------------------------------------------------------
// issrim_trimdac.sv   gain trim DAC, real-number model
// ---------------------------------------------------------------------------

`ifndef ISSRIM_TRIMDAC_SV
`define ISSRIM_TRIMDAC_SV
`timescale 1ns/1ps

// The core's error is tabled against the code itself, so the DAC passes the
// code on as a number. An unknown bit reads as the middle code 16.
module issrim_trimdac (
    input  logic [4:0] trim,
    output real        code
);
    always @* begin
        if ($isunknown(trim))
            code = 16.0;
        else
            code = trim;
    end
endmodule

`endif
