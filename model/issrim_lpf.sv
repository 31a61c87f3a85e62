// ---------------------------------------------------------------------------
// issrim_lpf.sv   averaging filter and output copies, real-number model
// ---------------------------------------------------------------------------

`ifndef ISSRIM_LPF_SV
`define ISSRIM_LPF_SV
`timescale 1ns/1ps

// tau dvf/dt = vl - vf, vl = VDD - RL iout
// iw = K_RETURN (VDD - vf)/RL + i_bleed, IOUT = (VDD - vf)/RL, each copy up to I_COPY
// K_RETURN is the Iw copy against the IOUT copy, which the trim at TEST
// does not see.
// tau_w diw/dt = iw_target - iw, tau_w = Q_IW / (iw + i_bleed)
// The Iw nfet mirror's gates charge from its own current, so the return
// lags most at low Iw: the output overshoots at a small input and settles
// from above, while a steady signal does not see the lag.
// The capacitor sits between vf and VDD, so its voltage VDD - vf is the state:
// it starts empty at power-up, as the circuit's does. With EN low the core
// carries no current, so vl sits at VDD and vf relaxes toward it, while the
// copies are off.
module issrim_lpf #(
    parameter real STEP_NS = 5.0,
    parameter real TAU     = `ISSRIM_LPF_TAU,     // s
    parameter real RL      = `ISSRIM_LPF_RL,      // Ohm
    parameter real I_COPY  = `ISSRIM_LPF_I_COPY,  // A, most that a copy carries
    parameter real I_BLEED = `ISSRIM_LPF_I_BLEED, // A, at IBIAS = 10 uA
    parameter real K_RETURN = `ISSRIM_LPF_K_RETURN, // Iw copy over IOUT copy
    parameter real Q_IW     = `ISSRIM_LPF_Q_IW      // C, Iw mirror gate charge
) (
    input  real  vdd,     // V
    input  real  iout,    // A, core output
    input  real  ibias,   // A
    input  logic on,
    output real  vf,      // V
    output real  iw,      // A, Iw return with the bleed
    output real  icopy    // A, IOUT
);
    real vl;
    real across = 0.0;   // V, VDD - vf
    real copy;
    real dt;
    real target, tau_w;

    initial begin
        vf = 0.0;
        iw = 0.0;
        icopy = 0.0;
    end

    always #(STEP_NS) begin
        dt = STEP_NS * 1e-9;
        vl = vdd - RL * ((on === 1'b1) ? iout : 0.0);
        across = across + ((vdd - vl) - across) * dt / (TAU + dt);
        vf = vdd - across;
        copy = (vdd - vf) / RL;
        if (copy > I_COPY) copy = I_COPY;
        target = K_RETURN * copy + I_BLEED * ibias / 10e-6;
        if (on !== 1'b1) begin
            iw = 0.0;
        end else begin
            tau_w = Q_IW / (iw + I_BLEED);
            iw = iw + (target - iw) * dt / (tau_w + dt);
        end
        icopy = (on === 1'b1) ? copy : 0.0;
    end
endmodule

`endif
