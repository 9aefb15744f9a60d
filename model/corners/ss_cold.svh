// ==============================================================================
// ss_cold.svh  model parameters at ss_cold
// ==============================================================================
// Typed out by scripts/model_params.tcl from model/parameters.tsv.
    .T_WL_NS(0.44514),
    .I_CELL_UA(33.5421),
    .C_BL_FF(37.1127),
    .THR_C0_MV(0.2299),
    .THR_C1_P0_MV(11.9643),
    .THR_C1_P1_MV(12.4769),
    .THR_C2_P0_MV(28.5892),
    .THR_C2_P1_MV(29.1529),
    .THR_C3_P0_MV(43.912),
    .THR_C3_P1_MV(44.551),
    .T_COMP_NS(1.73359),
    .T_RECOVER_NS(0.0),
    .T_CAPTURE_NS(-0.17225),
    .T_CQ_NS(0.47191)
