// ==============================================================================
// sf_hot.svh  model parameters at sf_hot
// ==============================================================================
// Typed from the datasheet's section 9 table (the model's defaults at tt); the
// datasheet gives no code-0 threshold off tt and one set of thresholds for both
// polarities, so THR_C0_MV is the default and MPOL 1 takes MPOL 0's values.
    .T_WL_NS(0.329),
    .I_CELL_UA(36.2),
    .C_BL_FF(38.4),
    .THR_C0_MV(0.30),
    .THR_C1_P0_MV(20.1),
    .THR_C1_P1_MV(20.1),
    .THR_C2_P0_MV(47.0),
    .THR_C2_P1_MV(47.0),
    .THR_C3_P0_MV(71.3),
    .THR_C3_P1_MV(71.3),
    .T_COMP_NS(1.149),
    .T_RECOVER_NS(0.730),
    .T_CAPTURE_NS(-0.130),
    .T_CQ_NS(0.332)
