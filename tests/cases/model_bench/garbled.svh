    .T_WL_NS(0.30 ns), .I_CELL_UA(20.0)
