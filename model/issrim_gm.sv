// ---------------------------------------------------------------------------
// issrim_gm.sv   input transconductor, real-number model
// ---------------------------------------------------------------------------

`ifndef ISSRIM_GM_SV
`define ISSRIM_GM_SV
`timescale 1ns/1ps

// i = Gm v (1 - k v^2) + i_os - i_dac
module issrim_gm #(
    parameter real GM   = `ISSRIM_GM,    // A/V, at the pins
    parameter real K    = `ISSRIM_K,     // 1/V^2, compression
    parameter real I_OS = `ISSRIM_I_OS   // A, offset referred to isp - isn
) (
    input  real inp,     // V
    input  real inn,     // V
    input  real i_dac,   // A, offset DAC
    output real i        // A, isp - isn into the rectifier
);
    real v;

    always @* begin
        v = inp - inn;
        i = GM * v * (1.0 - K * v * v) + I_OS - i_dac;
    end
endmodule

`endif
