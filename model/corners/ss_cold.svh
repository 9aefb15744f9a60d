// ==============================================================================
// ss_cold.svh  model parameters at ss_cold
// ==============================================================================
// Typed from the datasheet's section 9 table (the model's defaults at tt); the
// datasheet gives no code-0 threshold off tt and one set of thresholds for both
// polarities, so THR_C0_MV is the default and MPOL 1 takes MPOL 0's values.
    .T_WL_NS(0.444),
    .I_CELL_UA(33.5),
    .C_BL_FF(37.1),
    .THR_C0_MV(0.30),
    .THR_C1_P0_MV(12.0),
    .THR_C1_P1_MV(12.0),
    .THR_C2_P0_MV(28.6),
    .THR_C2_P1_MV(28.6),
    .THR_C3_P0_MV(43.9),
    .THR_C3_P1_MV(43.9),
    .T_COMP_NS(2.256),
    .T_RECOVER_NS(0),
    .T_CAPTURE_NS(-0.171),
    .T_CQ_NS(0.470)
