// ---------------------------------------------------------------------------
// issrim_offsetdac.sv   signed offset DAC, real-number model
// ---------------------------------------------------------------------------

`ifndef ISSRIM_OFFSETDAC_SV
`define ISSRIM_OFFSETDAC_SV
`timescale 1ns/1ps

// i_dac = -sign(OFS) |OFS| step
// OFS5 high sinks from isn, which raises isp - isn, so a positive code gives a
// negative i_dac in the gm sum.
module issrim_offsetdac #(
    parameter real STEP = `ISSRIM_OFS_STEP   // A a code, referred to isp - isn
) (
    input  logic [5:0] ofs,
    input  logic       on,
    output real        i_dac
);
    real magnitude;

    always @* begin
        magnitude = ofs[4:0];
        if (on !== 1'b1)
            i_dac = 0.0;
        else if (ofs[5] === 1'b1)
            i_dac = -magnitude * STEP;
        else
            i_dac = magnitude * STEP;
    end
endmodule

`endif
