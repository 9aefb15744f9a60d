// ==============================================================================
// fs_hot.svh  model parameters at fs_hot
// ==============================================================================
// Typed from the datasheet's section 9 table (the model's defaults at tt); the
// datasheet gives no code-0 threshold off tt and one set of thresholds for both
// polarities, so THR_C0_MV is the default and MPOL 1 takes MPOL 0's values.
    .T_WL_NS(0.354),
    .I_CELL_UA(45.7),
    .C_BL_FF(39.1),
    .THR_C0_MV(0.30),
    .THR_C1_P0_MV(21.3),
    .THR_C1_P1_MV(21.3),
    .THR_C2_P0_MV(49.1),
    .THR_C2_P1_MV(49.1),
    .THR_C3_P0_MV(74.1),
    .THR_C3_P1_MV(74.1),
    .T_COMP_NS(1.345),
    .T_RECOVER_NS(0.780),
    .T_CAPTURE_NS(-0.171),
    .T_CQ_NS(0.377)
