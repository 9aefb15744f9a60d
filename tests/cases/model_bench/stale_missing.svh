// fast_cell.svh without T_CQ_NS
    .T_WL_NS(0.30), .I_CELL_UA(20.0), .C_BL_FF(40.0), .THR_C0_MV(10.0),
    .THR_C1_P0_MV(20.0), .THR_C1_P1_MV(20.0), .THR_C2_P0_MV(40.0), .THR_C2_P1_MV(40.0),
    .THR_C3_P0_MV(60.0), .THR_C3_P1_MV(60.0), .T_COMP_NS(0.50), .T_RECOVER_NS(0.80),
    .T_CAPTURE_NS(0.10)
