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

    real row [0:N_RATIO-1];    // error against ratio at row_iw and row_code
    real row_iw   = -1.0;
    real row_code = -1.0;
    integer at = 0;            // ratio interval of the last step

    real w, r, f, e, target, tau, dt;

    // error in units of iw against ratio, for one Iw and code: the Iw grid at
    // its own code, interpolated in Iw, plus the change from that code to the
    // present one, measured at IW_CODE and scaled with Iw, because the trimmed
    // drop grows with the output current
    task build_row(input real iw_now, input real code_now);
        integer k, j, low, grid_code;
        real fi, fc, scale;
        k = 0;
        while (k < N_IW - 2 && iw_now > grid_iw[k+1])
            k++;
        fi = (iw_now - grid_iw[k]) / (grid_iw[k+1] - grid_iw[k]);
        if (fi < 0.0) fi = 0.0;
        if (fi > 1.0) fi = 1.0;

        fc = (code_now < 0.0) ? 0.0 : ((code_now > 31.0) ? 31.0 : code_now);
        low = $rtoi(fc);
        if (low > 30) low = 30;
        fc = fc - low;
        grid_code = $rtoi(CODE_GRID);
        scale = (iw_now < IW_CODE) ? iw_now / IW_CODE : 1.0;

        for (j = 0; j < N_RATIO; j++)
            row[j] = (1.0 - fi) * grid_error[k*N_RATIO + j] + fi * grid_error[(k+1)*N_RATIO + j]
                   + scale * ((1.0 - fc) * code_error[low*N_RATIO + j] + fc * code_error[(low+1)*N_RATIO + j]
                              - code_error[grid_code*N_RATIO + j]);
        row_iw = iw_now;
        row_code = code_now;
    endtask

    initial iout = 0.0;

    always #(STEP_NS) begin
        dt = STEP_NS * 1e-9;
        if (on !== 1'b1) begin
            iout = 0.0;
        end else begin
            w = (iw > 1e-12) ? iw : 1e-12;
            r = ix / w;
            if (code != row_code || w > row_iw * 1.0001 || w < row_iw * 0.9999)
                build_row(w, code);
            while (at > 0 && r < grid_ratio[at])
                at--;
            while (at < N_RATIO - 2 && r > grid_ratio[at+1])
                at++;
            f = (r - grid_ratio[at]) / (grid_ratio[at+1] - grid_ratio[at]);
            if (f < 0.0) f = 0.0;
            if (f > 1.0) f = 1.0;
            e = row[at] + f * (row[at+1] - row[at]);

            target = w * (r * r + e);
            if (target > I_CLIP) target = I_CLIP;
            if (target < 0.0)    target = 0.0;
            tau = Q_CORE / (ix + w);
            iout = iout + (target - iout) * dt / (tau + dt);
        end
    end
endmodule

`endif
