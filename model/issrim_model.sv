// ---------------------------------------------------------------------------
// issrim_model.sv   Issrim macro, real-number model
// ---------------------------------------------------------------------------

// Parameters of another corner come from a file of the same form as
// model/issrim_tt.svh, given to iverilog ahead of this one. Paths are taken
// from the project's root (or add -I with the root).
`ifndef ISSRIM_PARAMETERS
`include "model/issrim_tt.svh"
`endif
`include "model/issrim_gm.sv"
`include "model/issrim_offsetdac.sv"
`include "model/issrim_rect.sv"
`include "model/issrim_trimdac.sv"
`include "model/issrim_core.sv"
`include "model/issrim_lpf.sv"

`timescale 1ns/1ps

module issrim_model #(
    parameter real STEP_NS  = 5.0,
    parameter real T_START  = `ISSRIM_T_START   // s, EN to the first core current
) (
    input  real        VDD,   // V
    input  real        VSS,   // V
    input  real        INP,   // V
    input  real        INN,   // V
    output real        IOUT,  // A, sourced into the load
    input  real        IBIAS, // A, sunk by the macro
    input  logic       EN,
    input  logic       TEST,
    input  real        IXT,   // A
    input  real        IWT,   // A
    input  logic [4:0] TRIM,
    input  logic [5:0] OFS    // sign and magnitude, OFS[5] the sign
);
    logic on;
    logic core_on;
    real  enabled_at;
    real  i_dac, i_signal, ix_rect, ix, iw, iw_return, code, iout, vf;

    // supply, bias and enable
    always @* on = (EN === 1'b1) && (VDD - VSS > 1.0) && (IBIAS > 5e-6);

    // At enable the Iw mirror starts from the bleed alone, which charges its
    // gates before the core conducts. T_START stands for that time, fitted so
    // that the model's start-up matches the transistors'.
    initial begin
        enabled_at = 0.0;
        core_on = 1'b0;
    end
    always @(posedge on) enabled_at = $realtime * 1e-9;
    always #(STEP_NS) core_on = on && ($realtime * 1e-9 - enabled_at >= T_START);

    // signal path
    issrim_offsetdac u_offsetdac (.ofs(OFS), .on(on), .i_dac(i_dac));
    issrim_gm u_gm (.inp(INP), .inn(INN), .i_dac(i_dac), .i(i_signal));
    issrim_rect #(.STEP_NS(STEP_NS)) u_rect (.i(i_signal), .on(on), .ix(ix_rect));

    // TEST steering
    always @* begin
        ix = (TEST === 1'b1) ? IXT : ix_rect;
        iw = (TEST === 1'b1) ? IWT : iw_return;
    end

    // core, filter and copies
    issrim_trimdac u_trimdac (.trim(TRIM), .code(code));
    issrim_core #(.STEP_NS(STEP_NS)) u_core (.ix(ix), .iw(iw), .code(code), .on(core_on), .iout(iout));
    issrim_lpf #(.STEP_NS(STEP_NS)) u_lpf (.vdd(VDD - VSS), .iout(iout), .ibias(IBIAS), .on(on),
        .vf(vf), .iw(iw_return), .icopy(IOUT));
endmodule
