// ---------------------------------------------------------------------------
// issrim_rect.sv   class-B current rectifier, real-number model
// ---------------------------------------------------------------------------

`ifndef ISSRIM_RECT_SV
`define ISSRIM_RECT_SV
`timescale 1ns/1ps

// ix = abs(i) less a dead-zone loss
// The signal first charges the input node across the dead zone (Q_DZ a
// crossing, lost), the conducting half then follows its static curve, and the
// output mirror settles with a time constant that grows as its current falls.
module issrim_rect #(
    parameter real STEP_NS  = 5.0,
    parameter real Q_DZ     = `ISSRIM_RECT_Q_DZ,     // C, charge lost a crossing
    parameter real Q_MIRROR = `ISSRIM_RECT_Q_MIRROR, // C, mirror gate charge a neper
    parameter real I_FLOOR  = `ISSRIM_RECT_I_FLOOR,  // A, mirror current with no signal
    parameter int  N_LEVEL  = `ISSRIM_RECT_N
) (
    input  real  i,      // A, isp - isn
    input  logic on,
    output real  ix      // A, into the core
);
    // static curve: output against input magnitude, at DC
    real level [0:N_LEVEL-1] = `ISSRIM_RECT_LEVEL;
    real curve [0:N_LEVEL-1] = `ISSRIM_RECT_CURVE;

    real node   = 0.0;   // C, charge on the input node, within +-Q_DZ/2
    real through;        // A, current of the conducting half
    real target;
    real tau;
    real dt;

    integer at = 0;   // curve interval of the last step
    real magnitude;

    initial ix = 0.0;

    always #(STEP_NS) begin
        dt = STEP_NS * 1e-9;
        if (on !== 1'b1) begin
            node = 0.0;
            ix = 0.0;
        end else begin
            // dead zone
            node = node + i * dt;
            through = 0.0;
            if (node > 0.5 * Q_DZ) begin
                through = (node - 0.5 * Q_DZ) / dt;
                node = 0.5 * Q_DZ;
            end else if (node < -0.5 * Q_DZ) begin
                through = (node + 0.5 * Q_DZ) / dt;
                node = -0.5 * Q_DZ;
            end

            // static curve, then the output mirror
            magnitude = (through < 0.0) ? -through : through;
            while (at > 0 && magnitude < level[at])
                at--;
            while (at < N_LEVEL - 2 && magnitude > level[at+1])
                at++;
            if (magnitude > level[N_LEVEL-1])
                target = curve[N_LEVEL-1] * magnitude / level[N_LEVEL-1];
            else
                target = curve[at] + (curve[at+1] - curve[at]) * (magnitude - level[at]) / (level[at+1] - level[at]);
            tau = Q_MIRROR / (ix + I_FLOOR);
            ix = ix + (target - ix) * dt / (tau + dt);
        end
    end
endmodule

`endif
