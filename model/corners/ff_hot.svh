// ==============================================================================
// ff_hot.svh  model parameters at ff_hot
// ==============================================================================
// Typed out by scripts/model_params.tcl from model/parameters.tsv.
    .T_WL_NS(0.191358),
    .I_CELL_UA(77.7628),
    .C_BL_FF(37.8336),
    .THR_C0_MV(0.0121),
    .THR_C1_P0_MV(18.398),
    .THR_C1_P1_MV(18.5166),
    .THR_C2_P0_MV(43.4098),
    .THR_C2_P1_MV(43.7454),
    .THR_C3_P0_MV(66.4253),
    .THR_C3_P1_MV(66.9934),
    .T_COMP_NS(0.627224),
    .T_RECOVER_NS(0.511666),
    .T_CAPTURE_NS(-0.09298),
    .T_CQ_NS(0.19853)
