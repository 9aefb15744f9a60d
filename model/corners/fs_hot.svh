// ==============================================================================
// fs_hot.svh  model parameters at fs_hot
// ==============================================================================
// Typed out by scripts/model_params.tcl from model/parameters.tsv.
    .T_WL_NS(0.355634),
    .I_CELL_UA(45.6816),
    .C_BL_FF(39.0955),
    .THR_C0_MV(0.0607),
    .THR_C1_P0_MV(21.3252),
    .THR_C1_P1_MV(21.5982),
    .THR_C2_P0_MV(49.1471),
    .THR_C2_P1_MV(49.6239),
    .THR_C3_P0_MV(74.0897),
    .THR_C3_P1_MV(74.7718),
    .T_COMP_NS(0.693128),
    .T_RECOVER_NS(0.859322),
    .T_CAPTURE_NS(-0.1728),
    .T_CQ_NS(0.38038)
