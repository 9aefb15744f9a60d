// ==============================================================================
// ff_hot.svh  model parameters at ff_hot
// ==============================================================================
// Typed from the datasheet's section 9 table (the model's defaults at tt); the
// datasheet gives no code-0 threshold off tt and one set of thresholds for both
// polarities, so THR_C0_MV is the default and MPOL 1 takes MPOL 0's values.
    .T_WL_NS(0.190),
    .I_CELL_UA(77.8),
    .C_BL_FF(37.8),
    .THR_C0_MV(0.30),
    .THR_C1_P0_MV(18.4),
    .THR_C1_P1_MV(18.4),
    .THR_C2_P0_MV(43.4),
    .THR_C2_P1_MV(43.4),
    .THR_C3_P0_MV(66.4),
    .THR_C3_P1_MV(66.4),
    .T_COMP_NS(1.094),
    .T_RECOVER_NS(0.497),
    .T_CAPTURE_NS(-0.090),
    .T_CQ_NS(0.194)
