// ---------------------------------------------------------------------------
// issrim_core.sv   translinear squarer/divider, real-number model
// ---------------------------------------------------------------------------

`ifndef ISSRIM_CORE_SV
`define ISSRIM_CORE_SV
`timescale 1ns/1ps

// tau_c diout/dt = min(ix^2/iw (1 + e(ix/iw, iw, TRIM)), i_clip) - iout
// The error is tabled as the output's departure from ix^2/iw in units of iw,
// so e = table / (ix/iw)^2 and the zero-input point stays finite. The loop
// nodes are charged by the signal and bias currents, so tau_c falls as ix and
// iw rise: tau_c = Q_CORE / (ix + iw).
module issrim_core #(
    parameter real STEP_NS   = 5.0,
    parameter real I_CLIP    = `ISSRIM_CORE_I_CLIP,  // A
    parameter real Q_CORE    = `ISSRIM_CORE_Q,       // C, loop node charge
    parameter real CODE_GRID = `ISSRIM_CORE_CODE,    // trim code of the Iw grid
    parameter real IW_CODE   = `ISSRIM_CORE_IW_CODE, // A, Iw of the trim code table
    parameter int  N_IW      = `ISSRIM_CORE_N_IW,
    parameter int  N_RATIO   = `ISSRIM_CORE_N_RATIO
) (
    input  real  ix,     // A
    input  real  iw,     // A
    input  real  code,   // trim code, 0 to 31
    input  logic on,
    output real  iout    // A, as the output copies carry it
);
    // error tables, row by row: one row for each Iw, then one for each code
    real grid_iw    [0:N_IW-1]            = `ISSRIM_CORE_IW;
    real grid_ratio [0:N_RATIO-1]         = `ISSRIM_CORE_RATIO;
    real grid_error [0:N_IW*N_RATIO-1]    = `ISSRIM_CORE_ERROR;
    real code_error [0:32*N_RATIO-1]      = `ISSRIM_CORE_TRIM;

    real w;
    real r;
    real target;
    real tau;
    real dt;

    // linear interpolation along the ratio within one row
    function automatic real along_ratio(input int row, input real ratio, input bit by_code);
        int k;
        real low, high, f;
        k = 0;
        while (k < N_RATIO - 2 && ratio > grid_ratio[k+1])
            k++;
        f = (ratio - grid_ratio[k]) / (grid_ratio[k+1] - grid_ratio[k]);
        if (f < 0.0) f = 0.0;
        if (f > 1.0) f = 1.0;
        low  = by_code ? code_error[row*N_RATIO + k]   : grid_error[row*N_RATIO + k];
        high = by_code ? code_error[row*N_RATIO + k+1] : grid_error[row*N_RATIO + k+1];
        return low + f * (high - low);
    endfunction

    // error in units of iw: Iw grid at its code, interpolated in log Iw,
    // plus the change from that code to the present one, measured at IW_CODE
    // and scaled with Iw because the trimmed drop grows with the output current
    function automatic real error_at(input real ratio, input real iw_now, input real code_now);
        int k, low_code;
        real f, base, shift, code_f;
        k = 0;
        while (k < N_IW - 2 && iw_now > grid_iw[k+1])
            k++;
        f = ($ln(iw_now) - $ln(grid_iw[k])) / ($ln(grid_iw[k+1]) - $ln(grid_iw[k]));
        if (f < 0.0) f = 0.0;
        if (f > 1.0) f = 1.0;
        base = along_ratio(k, ratio, 0) + f * (along_ratio(k+1, ratio, 0) - along_ratio(k, ratio, 0));

        code_f = code_now;
        if (code_f < 0.0)  code_f = 0.0;
        if (code_f > 31.0) code_f = 31.0;
        low_code = $rtoi(code_f);
        if (low_code > 30) low_code = 30;
        shift = along_ratio(low_code, ratio, 1)
              + (code_f - low_code) * (along_ratio(low_code + 1, ratio, 1) - along_ratio(low_code, ratio, 1));
        low_code = $rtoi(CODE_GRID);
        shift = shift - along_ratio(low_code, ratio, 1);
        return base + shift * ((iw_now < IW_CODE) ? iw_now / IW_CODE : 1.0);
    endfunction

    initial iout = 0.0;

    always #(STEP_NS) begin
        dt = STEP_NS * 1e-9;
        if (on !== 1'b1) begin
            iout = 0.0;
        end else begin
            w = (iw > 1e-12) ? iw : 1e-12;
            r = ix / w;
            target = w * (r * r + error_at(r, w, code));
            if (target > I_CLIP) target = I_CLIP;
            if (target < 0.0)    target = 0.0;
            tau = Q_CORE / (ix + w);
            iout = iout + (target - iout) * (1.0 - $exp(-dt / tau));
        end
    end
endmodule

`endif
