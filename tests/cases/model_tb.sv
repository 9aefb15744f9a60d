// ==============================================================================
// model_tb.sv  known answers for the timed macro model
// ==============================================================================
`timescale 1ns/1ps

module model_tb;

    // --------------------------------------------------------------------------
    // Second parameter set, overridden by tests/test_model.tcl
    // --------------------------------------------------------------------------
    parameter real SECOND_T_WL_NS         = 0.40;
    parameter real SECOND_I_CELL_UA       = 20.0;
    parameter real SECOND_C_BL_FF         = 55.0;
    parameter real SECOND_THR_C0_MV       = 5.0;
    parameter real SECOND_THR_C1_P0_MV    = 17.0;
    parameter real SECOND_THR_C1_P1_MV    = 17.0;
    parameter real SECOND_THR_C2_P0_MV    = 34.0;
    parameter real SECOND_THR_C2_P1_MV    = 34.0;
    parameter real SECOND_THR_C3_P0_MV    = 55.0;
    parameter real SECOND_THR_C3_P1_MV    = 55.0;
    parameter real SECOND_T_COMP_NS       = 0.90;
    parameter real SECOND_T_RECOVER_NS    = 0.60;
    parameter real SECOND_T_CAPTURE_NS    = 0.15;
    parameter real SECOND_T_CQ_NS         = 0.35;
    parameter real SECOND_T_SETUP_NS      = 0.5;
    parameter real SECOND_T_SETUP_TEST_NS = 1.0;
    parameter real SECOND_T_HOLD_NS       = 0.35;
    parameter real SECOND_T_WAKE_NS       = 60.0;

    // Default T_WAKE_NS of the first instance, kept here so that a changed
    // default fails the wake checks
    localparam real WAKE_NS        = 60.0;

    localparam real LOW_HALF_NS  = 3.0;
    localparam real SLOW_HIGH_NS = 5.0;
    localparam real WEAK_SCALE   = 0.05;

    localparam integer PIN_NONE = 0;
    localparam integer PIN_A    = 1;
    localparam integer PIN_D    = 2;
    localparam integer PIN_TM   = 3;

    // --------------------------------------------------------------------------
    // Pins
    // --------------------------------------------------------------------------
    reg         CLK  = 1'b0;
    reg         CE   = 1'b0;
    reg         WE   = 1'b0;
    reg  [3:0]  A    = 4'd0;
    reg  [15:0] D    = 16'h0000;
    reg         PD   = 1'b0;
    reg         TM   = 1'b0;
    reg  [1:0]  MC   = 2'd0;
    reg         MPOL = 1'b0;

    reg         use_second = 1'b0;
    reg         vdd_level  = 1'b1;

    wire        VDD   = vdd_level;
    wire        VSS   = 1'b0;
    wire        VPRE  = 1'b1;
    wire        IBIAS = 1'b1;

    wire        ce_first  = CE & ~use_second;
    wire        ce_second = CE & use_second;
    wire [15:0] q_first;
    wire [15:0] q_second;
    wire [15:0] q_selected = use_second ? q_second : q_first;

    lugcellmargin first (
        .CLK (CLK), .CE (ce_first), .WE (WE), .A (A), .D (D), .PD (PD),
        .TM (TM), .MC (MC), .MPOL (MPOL), .Q (q_first),
        .VDD (VDD), .VSS (VSS), .VPRE (VPRE), .IBIAS (IBIAS)
    );

    lugcellmargin #(
        .T_WL_NS         (SECOND_T_WL_NS),
        .I_CELL_UA       (SECOND_I_CELL_UA),
        .C_BL_FF         (SECOND_C_BL_FF),
        .THR_C0_MV       (SECOND_THR_C0_MV),
        .THR_C1_P0_MV    (SECOND_THR_C1_P0_MV),
        .THR_C1_P1_MV    (SECOND_THR_C1_P1_MV),
        .THR_C2_P0_MV    (SECOND_THR_C2_P0_MV),
        .THR_C2_P1_MV    (SECOND_THR_C2_P1_MV),
        .THR_C3_P0_MV    (SECOND_THR_C3_P0_MV),
        .THR_C3_P1_MV    (SECOND_THR_C3_P1_MV),
        .T_COMP_NS       (SECOND_T_COMP_NS),
        .T_RECOVER_NS    (SECOND_T_RECOVER_NS),
        .T_CAPTURE_NS    (SECOND_T_CAPTURE_NS),
        .T_CQ_NS         (SECOND_T_CQ_NS),
        .T_SETUP_NS      (SECOND_T_SETUP_NS),
        .T_SETUP_TEST_NS (SECOND_T_SETUP_TEST_NS),
        .T_HOLD_NS       (SECOND_T_HOLD_NS),
        .T_WAKE_NS       (SECOND_T_WAKE_NS)
    ) second (
        .CLK (CLK), .CE (ce_second), .WE (WE), .A (A), .D (D), .PD (PD),
        .TM (TM), .MC (MC), .MPOL (MPOL), .Q (q_second),
        .VDD (VDD), .VSS (VSS), .VPRE (VPRE), .IBIAS (IBIAS)
    );

    // --------------------------------------------------------------------------
    // Cycles
    // --------------------------------------------------------------------------
    real last_fall_ns;

    task automatic wait_until(input real time_ns);
        if (time_ns > $realtime)
            #(time_ns - $realtime);
    endtask

    // One pin may change at offset_ns from CLK rising (negative before it)
    task automatic cycle_skew(input ce, input we, input [3:0] address, input [15:0] data,
                              input tm, input [1:0] code, input polarity, input real high_ns,
                              input integer pin, input real offset_ns, input [15:0] late_value);
        begin
            CE = ce; WE = we; A = address; D = data; TM = tm; MC = code; MPOL = polarity;
            if (pin != PIN_NONE && offset_ns < 0.0) begin
                #(LOW_HALF_NS + offset_ns);
                change_pin(pin, late_value);
                #(-offset_ns);
                CLK = 1'b1;
                #(high_ns);
            end else if (pin != PIN_NONE) begin
                #(LOW_HALF_NS);
                CLK = 1'b1;
                #(offset_ns);
                change_pin(pin, late_value);
                #(high_ns - offset_ns);
            end else begin
                #(LOW_HALF_NS);
                CLK = 1'b1;
                #(high_ns);
            end
            CLK = 1'b0;
            last_fall_ns = $realtime;
            #(LOW_HALF_NS);
        end
    endtask

    task automatic change_pin(input integer pin, input [15:0] value);
        case (pin)
            PIN_A:   A  = value[3:0];
            PIN_D:   D  = value;
            PIN_TM:  TM = value[0];
            default: ;
        endcase
    endtask

    task automatic cycle(input ce, input we, input [3:0] address, input [15:0] data,
                         input tm, input [1:0] code, input polarity, input real high_ns);
        cycle_skew(ce, we, address, data, tm, code, polarity, high_ns, PIN_NONE, 0.0, 16'h0000);
    endtask

    task automatic write_word(input [3:0] address, input [15:0] data);
        cycle(1'b1, 1'b1, address, data, 1'b0, 2'd0, 1'b0, SLOW_HIGH_NS);
    endtask

    task automatic read_word(input [3:0] address, input tm, input [1:0] code, input polarity,
                             input real high_ns, output [15:0] word);
        begin
            cycle(1'b1, 1'b0, address, 16'h0000, tm, code, polarity, high_ns);
            word = q_selected;
        end
    endtask

    // --------------------------------------------------------------------------
    // Shortest high phase
    // --------------------------------------------------------------------------
    // Both words must read right. The bisection stops at 0.5 ps.
    task automatic reads_right(input [3:0] address_a, input [15:0] data_a,
                               input [3:0] address_b, input [15:0] data_b,
                               input tm, input [1:0] code, input polarity, input real high_ns,
                               output right);
        reg [15:0] word_a, word_b;
        begin
            read_word(address_a, tm, code, polarity, high_ns, word_a);
            read_word(address_b, tm, code, polarity, high_ns, word_b);
            right = (word_a === data_a) && (word_b === data_b);
        end
    endtask

    task automatic shortest_high(input [3:0] address_a, input [15:0] data_a,
                                 input [3:0] address_b, input [15:0] data_b,
                                 input tm, input [1:0] code, input polarity,
                                 output real shortest_ns);
        real low_ns, high_ns, middle_ns;
        reg  right_low, right_high, right;
        begin
            low_ns  = 0.0;
            high_ns = SLOW_HIGH_NS;
            reads_right(address_a, data_a, address_b, data_b, tm, code, polarity, low_ns, right_low);
            reads_right(address_a, data_a, address_b, data_b, tm, code, polarity, high_ns, right_high);
            if (right_low || !right_high) begin
                shortest_ns = -1.0;
            end else begin
                while (high_ns - low_ns > 0.0005) begin
                    middle_ns = 0.5 * (low_ns + high_ns);
                    reads_right(address_a, data_a, address_b, data_b, tm, code, polarity,
                                middle_ns, right);
                    if (right)
                        high_ns = middle_ns;
                    else
                        low_ns = middle_ns;
                end
                shortest_ns = high_ns;
            end
        end
    endtask

    // The screen phase lies midway between what a nominal and the weak cell
    // need at code 3, at the first instance's defaults
    function automatic real code3_need(input real scale);
        real threshold_mv;
        begin
            threshold_mv = (first.THR_C3_P0_MV > first.THR_C3_P1_MV) ? first.THR_C3_P0_MV
                                                                    : first.THR_C3_P1_MV;
            code3_need = first.T_WL_NS + first.T_COMP_NS + first.T_RECOVER_NS + first.T_CAPTURE_NS
                         + 1.0e-3 * threshold_mv * first.C_BL_FF / (first.I_CELL_UA * scale);
        end
    endfunction

    real screen_high_ns;
    initial screen_high_ns = 0.5 * (code3_need(1.0) + code3_need(WEAK_SCALE));

    // --------------------------------------------------------------------------
    // Sequence
    // --------------------------------------------------------------------------
    reg  [15:0] word;
    reg  [15:0] expected;
    integer     address, column, right_bits;
    real        shortest_ns, release_ns;

    initial begin
        #(LOW_HALF_NS);

        // checkerboard and its inverse at a 5 ns high phase
        right_bits = 0;
        for (address = 0; address < 16; address = address + 1)
            write_word(address, address % 2 ? 16'h5555 : 16'haaaa);
        for (address = 0; address < 16; address = address + 1) begin
            read_word(address, 1'b0, 2'd0, 1'b0, SLOW_HIGH_NS, word);
            expected = address % 2 ? 16'h5555 : 16'haaaa;
            for (column = 0; column < 16; column = column + 1)
                right_bits = right_bits + (word[column] === expected[column]);
        end
        for (address = 0; address < 16; address = address + 1)
            write_word(address, address % 2 ? 16'haaaa : 16'h5555);
        for (address = 0; address < 16; address = address + 1) begin
            read_word(address, 1'b0, 2'd0, 1'b0, SLOW_HIGH_NS, word);
            expected = address % 2 ? 16'haaaa : 16'h5555;
            for (column = 0; column < 16; column = column + 1)
                right_bits = right_bits + (word[column] === expected[column]);
        end
        $display("checkerboard_bits = %0d", right_bits);

        // shortest high phase at code 0, default parameters
        shortest_high(4'd0, 16'h5555, 4'd1, 16'haaaa, 1'b0, 2'd0, 1'b0, shortest_ns);
        $display("first_shortest_ns = %0.4f", shortest_ns);

        // weak cell, word 5 bit 3 at a twentieth of the read current
        first.set_cell_scale(5, 3, WEAK_SCALE);
        write_word(5, 16'hffff);
        shortest_high(4'd5, 16'hffff, 4'd5, 16'hffff, 1'b1, 2'd3, 1'b1, shortest_ns);
        $display("weak_code3_shortest_ns = %0.4f", shortest_ns);
        read_word(5, 1'b0, 2'd0, 1'b0, screen_high_ns, word);
        $display("weak_code0_one = %b", word);
        read_word(5, 1'b1, 2'd3, 1'b1, screen_high_ns, word);
        $display("weak_code3_same_one = %b", word);
        write_word(5, 16'h0000);
        read_word(5, 1'b0, 2'd0, 1'b0, screen_high_ns, word);
        $display("weak_code0_zero = %b", word);
        read_word(5, 1'b1, 2'd3, 1'b0, screen_high_ns, word);
        $display("weak_code3_same_zero = %b", word);
        write_word(5, 16'h0008);
        read_word(5, 1'b1, 2'd3, 1'b0, screen_high_ns, word);
        $display("weak_code3_opposite_one = %b", word);
        write_word(5, 16'hfff7);
        read_word(5, 1'b1, 2'd3, 1'b1, screen_high_ns, word);
        $display("weak_code3_opposite_zero = %b", word);

        // stuck cells ignore writes
        first.clear_faults;
        first.set_stuck(9, 4, 1'b1);
        first.set_stuck(10, 12, 1'b0);
        write_word(9, 16'h0000);
        write_word(10, 16'hffff);
        read_word(9, 1'b0, 2'd0, 1'b0, SLOW_HIGH_NS, word);
        $display("stuck_one = %b", word);
        read_word(10, 1'b0, 2'd0, 1'b0, SLOW_HIGH_NS, word);
        $display("stuck_zero = %b", word);
        first.clear_faults;

        // writes and idle cycles leave Q alone
        write_word(3, 16'h1234);
        write_word(4, 16'hbeef);
        read_word(4, 1'b0, 2'd0, 1'b0, SLOW_HIGH_NS, word);
        write_word(6, 16'hc3c3);
        cycle(1'b0, 1'b0, 4'd6, 16'h0000, 1'b0, 2'd0, 1'b0, SLOW_HIGH_NS);
        $display("write_idle_q = %b", q_first);

        // power-down raised in a high phase waits for CLK falling
        CE = 1'b1; WE = 1'b0; A = 4'd3;
        #(LOW_HALF_NS);
        CLK = 1'b1;
        #1.0 PD = 1'b1;
        #1.0 $display("pd_high_phase_q = %b", q_first);
        #3.0 CLK = 1'b0;
        #1.0 $display("pd_entered_q = %b", q_first);
        #2.0;

        // accesses in power-down are dropped
        write_word(3, 16'hffff);
        read_word(3, 1'b0, 2'd0, 1'b0, SLOW_HIGH_NS, word);
        $display("pd_read_q = %b", word);

        // PD falls 1 ns before a falling edge, so the next falling edge releases
        CE = 1'b0;
        #(LOW_HALF_NS);
        CLK = 1'b1;
        #(SLOW_HIGH_NS - 1.0) PD = 1'b0;
        #1.0 CLK = 1'b0;
        #(LOW_HALF_NS);
        cycle(1'b0, 1'b0, 4'd0, 16'h0000, 1'b0, 2'd0, 1'b0, SLOW_HIGH_NS);
        release_ns = last_fall_ns;

        // accesses inside the wake time
        wait_until(release_ns + 40.0 - LOW_HALF_NS);
        write_word(6, 16'h0f0f);
        wait_until(release_ns + WAKE_NS - 0.5 - LOW_HALF_NS);
        read_word(3, 1'b0, 2'd0, 1'b0, SLOW_HIGH_NS, word);
        $display("wake_early_q = %b", word);

        // clock stopped low: entry at once, and no release until the clock restarts
        CE = 1'b0;
        PD = 1'b1;
        #0.1 $display("pd_stopped_q = %b", q_first);
        #10.0 PD = 1'b0;
        #20.0;
        cycle(1'b0, 1'b0, 4'd0, 16'h0000, 1'b0, 2'd0, 1'b0, SLOW_HIGH_NS);
        release_ns = last_fall_ns;
        wait_until(release_ns + WAKE_NS - LOW_HALF_NS);
        read_word(3, 1'b0, 2'd0, 1'b0, SLOW_HIGH_NS, word);
        $display("wake_ready_q = %b", word);
        read_word(6, 1'b0, 2'd0, 1'b0, SLOW_HIGH_NS, word);
        $display("wake_write_q = %b", word);
        read_word(4, 1'b0, 2'd0, 1'b0, SLOW_HIGH_NS, word);
        $display("wake_kept_q = %b", word);

        // setup and hold
        cycle_skew(1'b1, 1'b0, 4'd3, 16'h0000, 1'b0, 2'd0, 1'b0, SLOW_HIGH_NS, PIN_A, -0.2, 16'd4);
        $display("setup_a_q = %b", q_first);
        cycle_skew(1'b1, 1'b0, 4'd3, 16'h0000, 1'b0, 2'd0, 1'b0, SLOW_HIGH_NS, PIN_A, -0.7, 16'd4);
        $display("setup_a_met_q = %b", q_first);
        cycle_skew(1'b1, 1'b0, 4'd4, 16'h0000, 1'b1, 2'd0, 1'b0, SLOW_HIGH_NS, PIN_TM, -0.7, 16'd0);
        $display("setup_tm_q = %b", q_first);
        cycle_skew(1'b1, 1'b1, 4'd11, 16'h0f0f, 1'b0, 2'd0, 1'b0, SLOW_HIGH_NS, PIN_D, 0.1, 16'h0f0b);
        cycle_skew(1'b1, 1'b1, 4'd12, 16'h0f0f, 1'b0, 2'd0, 1'b0, SLOW_HIGH_NS, PIN_D, 0.4, 16'h0000);
        read_word(11, 1'b0, 2'd0, 1'b0, SLOW_HIGH_NS, word);
        $display("hold_d_word = %b", word);
        read_word(12, 1'b0, 2'd0, 1'b0, SLOW_HIGH_NS, word);
        $display("hold_d_met_word = %b", word);
        read_word(4, 1'b0, 2'd0, 1'b0, SLOW_HIGH_NS, word);
        $display("hold_d_other_word = %b", word);

        // supply dropped during a read
        CE = 1'b1; WE = 1'b0; A = 4'd4;
        #(LOW_HALF_NS);
        CLK = 1'b1;
        #1.0 vdd_level = 1'b0;
        #0.5 vdd_level = 1'b1;
        #(SLOW_HIGH_NS - 1.5) CLK = 1'b0;
        #(LOW_HALF_NS);
        $display("supply_q = %b", q_first);
        read_word(4, 1'b0, 2'd0, 1'b0, SLOW_HIGH_NS, word);
        $display("supply_after_q = %b", word);

        // second parameter set
        CE = 1'b0;
        #1.0 use_second = 1'b1;
        #(LOW_HALF_NS);
        write_word(0, 16'h5555);
        write_word(1, 16'haaaa);
        write_word(2, 16'h0000);
        write_word(3, 16'hffff);
        shortest_high(4'd0, 16'h5555, 4'd1, 16'haaaa, 1'b0, 2'd0, 1'b0, shortest_ns);
        $display("second_shortest_ns = %0.4f", shortest_ns);
        shortest_high(4'd2, 16'h0000, 4'd2, 16'h0000, 1'b1, 2'd2, 1'b0, shortest_ns);
        $display("second_code2_pol0_shortest_ns = %0.4f", shortest_ns);
        shortest_high(4'd3, 16'hffff, 4'd3, 16'hffff, 1'b1, 2'd2, 1'b1, shortest_ns);
        $display("second_code2_pol1_shortest_ns = %0.4f", shortest_ns);

        $display("model_tb done at %0.3f ns", $realtime);
        $finish;
    end

endmodule
