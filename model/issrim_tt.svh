// ---------------------------------------------------------------------------
// issrim_tt.svh   model parameters, typical corner
// ---------------------------------------------------------------------------

// First estimates from the block figures in the design notes (Gm 40 uA/V,
// bleed 31.9 nA, filter RC 179 us, rect_small at tt), with an ideal core.
`define ISSRIM_PARAMETERS "tt, first estimates"

`define ISSRIM_GM            40.0e-6
`define ISSRIM_K             0.016
`define ISSRIM_I_OS          0.0
`define ISSRIM_OFS_STEP      5.0e-9

`define ISSRIM_RECT_Q_DZ     25.0e-15
`define ISSRIM_RECT_Q_MIRROR 0.3e-12
`define ISSRIM_RECT_I_FLOOR  30.0e-9
`define ISSRIM_RECT_N        6
`define ISSRIM_RECT_LEVEL    '{0.0, 0.1e-6, 0.2e-6, 0.4e-6, 0.6e-6, 10.0e-6}
`define ISSRIM_RECT_CURVE    '{0.0, 0.0674e-6, 0.165e-6, 0.3630e-6, 0.5610e-6, 10.0e-6}

`define ISSRIM_CORE_I_CLIP   60.0e-6
`define ISSRIM_CORE_Q        1.0e-14
`define ISSRIM_CORE_CODE     20.0
`define ISSRIM_CORE_IW_CODE  10.0e-6
`define ISSRIM_CORE_N_IW     2
`define ISSRIM_CORE_N_RATIO  2
`define ISSRIM_CORE_IW       '{0.05e-6, 10.0e-6}
`define ISSRIM_CORE_RATIO    '{0.0, 10.0}
`define ISSRIM_CORE_ERROR    '{0.0, 0.0, 0.0, 0.0}
`define ISSRIM_CORE_TRIM     '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0}

`define ISSRIM_LPF_TAU       179.0e-6
`define ISSRIM_LPF_RL        12.8e3
`define ISSRIM_LPF_I_COPY    51.7e-6
`define ISSRIM_LPF_I_BLEED   31.9e-9

`define ISSRIM_T_START       126.0e-6
