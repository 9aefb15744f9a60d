// ==============================================================================
// tt.svh  model parameters at tt
// ==============================================================================
// Typed out by scripts/model_params.tcl from model/parameters.tsv.
    .T_WL_NS(0.269973),
    .I_CELL_UA(59.8061),
    .C_BL_FF(33.3808),
    .THR_C0_MV(0.2975),
    .THR_C1_P0_MV(13.939),
    .THR_C1_P1_MV(14.6302),
    .THR_C2_P0_MV(33.3305),
    .THR_C2_P1_MV(34.1496),
    .THR_C3_P0_MV(51.1792),
    .THR_C3_P1_MV(52.133),
    .T_COMP_NS(0.612654),
    .T_RECOVER_NS(0.717316),
    .T_CAPTURE_NS(-0.11296),
    .T_CQ_NS(0.27955)
