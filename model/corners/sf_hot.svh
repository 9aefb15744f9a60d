// ==============================================================================
// sf_hot.svh  model parameters at sf_hot
// ==============================================================================
// Typed out by scripts/model_params.tcl from model/parameters.tsv.
    .T_WL_NS(0.330716),
    .I_CELL_UA(36.2374),
    .C_BL_FF(38.4095),
    .THR_C0_MV(0.2407),
    .THR_C1_P0_MV(20.137),
    .THR_C1_P1_MV(20.7726),
    .THR_C2_P0_MV(47.0009),
    .THR_C2_P1_MV(47.8782),
    .THR_C3_P0_MV(71.2874),
    .THR_C3_P1_MV(72.4152),
    .T_COMP_NS(0.727685),
    .T_RECOVER_NS(0.749345),
    .T_CAPTURE_NS(-0.1317),
    .T_CQ_NS(0.33515)
