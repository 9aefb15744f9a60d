// known answer: 0.45 + 20 mV * 50 fF / 5 uA (0.20) + 1.10 - 0.15 = 1.60 ns
    .T_WL_NS(0.45), .I_CELL_UA(5.0), .C_BL_FF(50.0), .THR_C0_MV(20.0),
    .THR_C1_P0_MV(30.0), .THR_C1_P1_MV(30.0), .THR_C2_P0_MV(50.0), .THR_C2_P1_MV(50.0),
    .THR_C3_P0_MV(70.0), .THR_C3_P1_MV(70.0), .T_COMP_NS(1.10), .T_RECOVER_NS(0.80),
    .T_CAPTURE_NS(-0.15), .T_CQ_NS(0.45)
