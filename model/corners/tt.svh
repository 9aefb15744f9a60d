// ==============================================================================
// tt.svh  model parameters at tt
// ==============================================================================
// Typed from the datasheet's section 9 table (the model's defaults at tt); the
// datasheet gives no code-0 threshold off tt and one set of thresholds for both
// polarities, so THR_C0_MV is the default and MPOL 1 takes MPOL 0's values.
    .T_WL_NS(0.269),
    .I_CELL_UA(59.8),
    .C_BL_FF(33.3),
    .THR_C0_MV(0.30),
    .THR_C1_P0_MV(13.9),
    .THR_C1_P1_MV(14.6),
    .THR_C2_P0_MV(33.3),
    .THR_C2_P1_MV(34.1),
    .THR_C3_P0_MV(51.2),
    .THR_C3_P1_MV(52.1),
    .T_COMP_NS(1.021),
    .T_RECOVER_NS(0.843),
    .T_CAPTURE_NS(-0.111),
    .T_CQ_NS(0.277)
