// ==============================================================================
// lugcellmargin.sv  timed real-number model of the macro
// ==============================================================================
`timescale 1ns/1ps

// The characterised defaults are the tt column of model/parameters.tsv, typed
// in by scripts/model_params.tcl, which also writes each corner's set into
// model/corners.
module lugcellmargin #(
    parameter real T_WL_NS         = 0.269973,
    parameter real I_CELL_UA       = 59.8061,
    parameter real C_BL_FF         = 33.3808,
    parameter real THR_C0_MV       = 0.2975,
    parameter real THR_C1_P0_MV    = 13.939,
    parameter real THR_C1_P1_MV    = 14.6302,
    parameter real THR_C2_P0_MV    = 33.3305,
    parameter real THR_C2_P1_MV    = 34.1496,
    parameter real THR_C3_P0_MV    = 51.1792,
    parameter real THR_C3_P1_MV    = 52.133,
    parameter real T_COMP_NS       = 0.612654,
    parameter real T_RECOVER_NS    = 0.717316,
    parameter real T_CAPTURE_NS    = -0.11296,
    parameter real T_CQ_NS         = 0.27955,
    parameter real T_SETUP_NS      = 0.5,
    parameter real T_SETUP_TEST_NS = 1.0,
    parameter real T_HOLD_NS       = 0.35,
    parameter real T_WAKE_NS       = 60.0
) (
    input  wire        CLK,
    input  wire        CE,
    input  wire        WE,
    input  wire [3:0]  A,
    input  wire [15:0] D,
    input  wire        PD,
    input  wire        TM,
    input  wire [1:0]  MC,
    input  wire        MPOL,
    output wire [15:0] Q,
    inout  wire        VDD,
    inout  wire        VSS,
    inout  wire        VPRE,
    inout  wire        IBIAS
);

    // PD must fall this long before the CLK falling edge that releases it
    localparam real PD_RELEASE_NS     = 2.5;

    // Times arrive rounded to 1 ps, so comparisons allow 0.1 fs of rounding
    localparam real TIME_TOLERANCE_NS = 1.0e-7;
    localparam real NEVER_NS          = 1.0e30;

    // --------------------------------------------------------------------------
    // Array and planted faults
    // --------------------------------------------------------------------------
    // Cell (word, bit) sits at index 16 word + bit of the fault maps
    reg  [15:0]  memory [0:15];
    reg  [255:0] stuck_mask    = 256'd0;
    reg  [255:0] stuck_value   = 256'd0;
    reg  [255:0] scale_planted = 256'd0;
    real         cell_scale [0:255];

    // --------------------------------------------------------------------------
    // Cycle state
    // --------------------------------------------------------------------------
    // Declaration values are in place before any time-0 event, which an
    // initial block could overwrite
    reg         clk_last       = 1'bx;
    reg         asleep         = 1'b0;
    real        pd_fall_ns     = -NEVER_NS;
    real        release_ns     = -NEVER_NS;

    integer     access_id      = 0;
    reg         access_latched = 1'b0;
    reg         in_high_phase  = 1'b0;
    real        rise_ns        = -NEVER_NS;

    // latched inputs
    reg         ce_l, we_l, tm_l, mpol_l;
    reg  [3:0]  a_l;
    reg  [1:0]  mc_l;
    reg  [15:0] d_l;

    // violation flags of the latched access
    reg         bad_ce = 1'b0, bad_we = 1'b0, bad_a = 1'b0;
    reg         bad_tm = 1'b0, bad_mc = 1'b0, bad_mpol = 1'b0;
    reg  [15:0] bad_d = 16'h0000;
    reg         bad_supply = 1'b0, bad_wake = 1'b0;

    // last change of each input
    real        changed_ce   = -NEVER_NS;
    real        changed_we   = -NEVER_NS;
    real        changed_a    = -NEVER_NS;
    real        changed_tm   = -NEVER_NS;
    real        changed_mc   = -NEVER_NS;
    real        changed_mpol = -NEVER_NS;
    real        changed_d [0:15];

    // output and its pending delivery
    reg  [15:0] q_word  = 16'hxxxx;
    integer     q_tag   = 0;
    integer     q_owner = -1;
    reg  [79:0] delivery;

    // %m names the task inside a task, so messages carry this instead
    string      instance_name;

    assign Q = q_word;

    // --------------------------------------------------------------------------
    // Parameter checks
    // --------------------------------------------------------------------------
    function automatic finite(input real value);
        finite = (value == value) && (value - value == 0.0);
    endfunction

    // Every parameter must be finite and not negative. I_CELL_UA and C_BL_FF must
    // also be above zero, because a column without cell current would never read.
    // T_CAPTURE_NS alone may be negative: at a fast corner COUT may still fall a
    // few ps after CLK and be taken, because CAPCLK follows CLK.
    task automatic check_parameter(input string name, input real value, input bit positive);
        if (!finite(value) || value < 0.0 || (positive && value == 0.0))
            $fatal(1, "model: %0s parameter %0s = %g is not a usable value", instance_name, name, value);
    endtask

    task automatic check_signed(input string name, input real value);
        if (!finite(value))
            $fatal(1, "model: %0s parameter %0s = %g is not a usable value", instance_name, name, value);
    endtask

    initial begin
        instance_name = $sformatf("%m");
        check_parameter("T_WL_NS",         T_WL_NS,         0);
        check_parameter("I_CELL_UA",       I_CELL_UA,       1);
        check_parameter("C_BL_FF",         C_BL_FF,         1);
        check_parameter("THR_C0_MV",       THR_C0_MV,       0);
        check_parameter("THR_C1_P0_MV",    THR_C1_P0_MV,    0);
        check_parameter("THR_C1_P1_MV",    THR_C1_P1_MV,    0);
        check_parameter("THR_C2_P0_MV",    THR_C2_P0_MV,    0);
        check_parameter("THR_C2_P1_MV",    THR_C2_P1_MV,    0);
        check_parameter("THR_C3_P0_MV",    THR_C3_P0_MV,    0);
        check_parameter("THR_C3_P1_MV",    THR_C3_P1_MV,    0);
        check_parameter("T_COMP_NS",       T_COMP_NS,       0);
        check_parameter("T_RECOVER_NS",    T_RECOVER_NS,    0);
        check_signed   ("T_CAPTURE_NS",    T_CAPTURE_NS);
        check_parameter("T_CQ_NS",         T_CQ_NS,         0);
        check_parameter("T_SETUP_NS",      T_SETUP_NS,      0);
        check_parameter("T_SETUP_TEST_NS", T_SETUP_TEST_NS, 0);
        check_parameter("T_HOLD_NS",       T_HOLD_NS,       0);
        check_parameter("T_WAKE_NS",       T_WAKE_NS,       0);
    end

    // --------------------------------------------------------------------------
    // Read equations
    // --------------------------------------------------------------------------
    // bitline slope in mV/ps (uA/fF)
    function automatic real bitline_slope(input real scale);
        bitline_slope = I_CELL_UA * scale / C_BL_FF;
    endfunction

    function automatic real threshold_mv(input test_mode, input [1:0] code, input polarity);
        if (!test_mode)
            threshold_mv = THR_C0_MV;
        else case (code)
            2'd1:    threshold_mv = polarity ? THR_C1_P1_MV : THR_C1_P0_MV;
            2'd2:    threshold_mv = polarity ? THR_C2_P1_MV : THR_C2_P0_MV;
            default: threshold_mv = polarity ? THR_C3_P1_MV : THR_C3_P0_MV;
        endcase
    endfunction

    // t_decide from CLK rising in ns, never for a cell without read current
    function automatic real decide_ns(input real thr_mv, input real scale);
        if (bitline_slope(scale) <= 0.0)
            decide_ns = NEVER_NS;
        else
            decide_ns = T_WL_NS + 1.0e-3 * thr_mv / bitline_slope(scale) + T_COMP_NS;
    endfunction

    function automatic cell_value(input [3:0] address, input integer column);
        cell_value = stuck_mask[16 * address + column] ? stuck_value[16 * address + column]
                                                       : memory[address][column];
    endfunction

    function automatic real scale_of(input [3:0] address, input integer column);
        scale_of = scale_planted[16 * address + column] ? cell_scale[16 * address + column] : 1.0;
    endfunction

    // --------------------------------------------------------------------------
    // Cycle decode
    // --------------------------------------------------------------------------
    function automatic ce_may_be_one;
        ce_may_be_one = bad_ce || ce_l !== 1'b0;
    endfunction

    function automatic read_possible;
        read_possible = ce_may_be_one() && (bad_we || we_l !== 1'b1);
    endfunction

    function automatic write_possible;
        write_possible = ce_may_be_one() && (bad_we || we_l !== 1'b0);
    endfunction

    function automatic cycle_certain;
        cycle_certain = !bad_ce && !bad_we && ce_l === 1'b1 && (we_l === 1'b0 || we_l === 1'b1);
    endfunction

    function automatic test_may_be_on;
        test_may_be_on = bad_tm || tm_l !== 1'b0;
    endfunction

    function automatic address_known;
        address_known = !bad_a && ^a_l !== 1'bx;
    endfunction

    function automatic [15:0] with_x(input [15:0] word, input [15:0] mask);
        integer column;
        begin
            with_x = word;
            for (column = 0; column < 16; column = column + 1)
                if (mask[column])
                    with_x[column] = 1'bx;
        end
    endfunction

    // Q bits that a violation, an unknown pin, the supply or the wake turns to X
    function automatic [15:0] read_x_mask;
        reg whole;
        begin
            whole = !cycle_certain() || !address_known() || bad_supply || bad_wake
                    || bad_tm || tm_l === 1'bx || tm_l === 1'bz;
            if (tm_l === 1'b1)
                whole = whole || bad_mc || bad_mpol || ^{mc_l, mpol_l} === 1'bx;
            read_x_mask = whole ? 16'hffff : 16'h0000;
        end
    endfunction

    // --------------------------------------------------------------------------
    // Violations
    // --------------------------------------------------------------------------
    // A function, since Icarus 13 crashes on a task output bound to a variable bit-select
    function automatic setup_violated(input string pin, input real changed_ns, input real setup_ns);
        begin
            setup_violated = $realtime - changed_ns < setup_ns - TIME_TOLERANCE_NS;
            if (setup_violated)
                $display("model: %0s setup violation on %0s at CLK rising %0.3f ns, changed at %0.3f ns (%0.3f ns before, setup %0.3f ns)",
                         instance_name, pin, $realtime, changed_ns, $realtime - changed_ns, setup_ns);
        end
    endfunction

    function automatic in_hold_window;
        in_hold_window = access_latched && $realtime - rise_ns < T_HOLD_NS - TIME_TOLERANCE_NS;
    endfunction

    task automatic hold_report(input string pin);
        $display("model: %0s hold violation on %0s at %0.3f ns, %0.3f ns after CLK rising at %0.3f ns (hold %0.3f ns)",
                 instance_name, pin, $realtime, $realtime - rise_ns, rise_ns, T_HOLD_NS);
    endtask

    // A late violation also spoils what the access has already done
    task automatic spoil_access;
        integer address;
        integer column;
        begin
            if (write_possible()) begin
                if (!cycle_certain() || !address_known()) begin
                    for (address = 0; address < 16; address = address + 1)
                        memory[address] = 16'hxxxx;
                end else begin
                    if (bad_supply || bad_wake)
                        memory[a_l] = 16'hxxxx;
                    for (column = 0; column < 16; column = column + 1)
                        if (bad_d[column])
                            memory[a_l][column] = 1'bx;
                end
            end

            if (read_possible() && q_owner == access_id)
                q_word = with_x(q_word, read_x_mask());
        end
    endtask

    // --------------------------------------------------------------------------
    // Input watch
    // --------------------------------------------------------------------------
    always @(CE) begin
        changed_ce = $realtime;
        if (in_hold_window()) begin
            hold_report("CE");
            bad_ce = 1'b1;
            spoil_access;
        end
    end

    always @(WE) begin
        changed_we = $realtime;
        if (in_hold_window() && ce_may_be_one()) begin
            hold_report("WE");
            bad_we = 1'b1;
            spoil_access;
        end
    end

    always @(A) begin
        changed_a = $realtime;
        if (in_hold_window() && ce_may_be_one()) begin
            hold_report("A");
            bad_a = 1'b1;
            spoil_access;
        end
    end

    always @(TM) begin
        changed_tm = $realtime;
        if (in_hold_window() && read_possible()) begin
            hold_report("TM");
            bad_tm = 1'b1;
            spoil_access;
        end
    end

    always @(MC) begin
        changed_mc = $realtime;
        if (in_hold_window() && read_possible() && test_may_be_on()) begin
            hold_report("MC");
            bad_mc = 1'b1;
            spoil_access;
        end
    end

    always @(MPOL) begin
        changed_mpol = $realtime;
        if (in_hold_window() && read_possible() && test_may_be_on()) begin
            hold_report("MPOL");
            bad_mpol = 1'b1;
            spoil_access;
        end
    end

    genvar column_watch;
    generate
        for (column_watch = 0; column_watch < 16; column_watch = column_watch + 1) begin : d_watch
            always @(D[column_watch]) begin
                changed_d[column_watch] = $realtime;
                if (in_hold_window() && write_possible()) begin
                    hold_report($sformatf("D[%0d]", column_watch));
                    bad_d[column_watch] = 1'b1;
                    spoil_access;
                end
            end
        end
    endgenerate

    // supply during an access
    always @(VDD or VSS) begin
        if (in_high_phase && ce_may_be_one() && !bad_supply && !(VDD === 1'b1 && VSS === 1'b0)) begin
            $display("model: %0s supply VDD = %b VSS = %b at %0.3f ns during the access from %0.3f ns",
                     instance_name, VDD, VSS, $realtime, rise_ns);
            bad_supply = 1'b1;
            spoil_access;
        end
    end

    // --------------------------------------------------------------------------
    // Power-down
    // --------------------------------------------------------------------------
    task automatic enter_power_down;
        begin
            asleep = 1'b1;
            q_tag  = q_tag + 1;
            q_word = 16'h0000;
        end
    endtask

    // Entry is taken while CLK is low, so a PD edge in a high phase waits for CLK falling
    always @(PD) begin
        if (PD === 1'b0)
            pd_fall_ns = $realtime;
        if (PD === 1'b1 && !asleep && clk_last !== 1'b1)
            enter_power_down;
    end

    // --------------------------------------------------------------------------
    // CLK rising: latch, check and write
    // --------------------------------------------------------------------------
    task automatic clock_rise;
        integer column;
        begin
            if (PD === 1'b1 && !asleep)
                enter_power_down;

            rise_ns        = $realtime;
            access_latched = !asleep;
            if (!asleep) begin
                access_id     = access_id + 1;
                in_high_phase = 1'b1;

                // input latches
                ce_l   = CE;
                we_l   = WE;
                a_l    = A;
                d_l    = D;
                tm_l   = TM;
                mc_l   = MC;
                mpol_l = MPOL;

                // setup
                {bad_ce, bad_we, bad_a, bad_tm, bad_mc, bad_mpol} = 6'b0;
                bad_d = 16'h0000;

                bad_ce = setup_violated("CE", changed_ce, T_SETUP_NS);
                if (ce_may_be_one()) begin
                    bad_we = setup_violated("WE", changed_we, T_SETUP_NS);
                    bad_a  = setup_violated("A",  changed_a,  T_SETUP_NS);
                end
                if (write_possible())
                    for (column = 0; column < 16; column = column + 1)
                        bad_d[column] = setup_violated($sformatf("D[%0d]", column),
                                                       changed_d[column], T_SETUP_NS);
                if (read_possible())
                    bad_tm = setup_violated("TM", changed_tm, T_SETUP_TEST_NS);
                if (read_possible() && test_may_be_on()) begin
                    bad_mc   = setup_violated("MC",   changed_mc,   T_SETUP_TEST_NS);
                    bad_mpol = setup_violated("MPOL", changed_mpol, T_SETUP_TEST_NS);
                end

                // supply and wake
                bad_supply = ce_may_be_one() && !(VDD === 1'b1 && VSS === 1'b0);
                if (bad_supply)
                    $display("model: %0s supply VDD = %b VSS = %b at CLK rising %0.3f ns",
                             instance_name, VDD, VSS, $realtime);

                bad_wake = ce_may_be_one() && $realtime - release_ns < T_WAKE_NS - TIME_TOLERANCE_NS;
                if (bad_wake)
                    $display("model: %0s access at %0.3f ns, %0.3f ns after the releasing CLK falling edge at %0.3f ns (wake %0.3f ns)",
                             instance_name, $realtime, $realtime - release_ns, release_ns, T_WAKE_NS);

                // write (a stuck cell keeps the value underneath)
                if (write_possible() && cycle_certain() && address_known())
                    for (column = 0; column < 16; column = column + 1)
                        if (!stuck_mask[16 * a_l + column])
                            memory[a_l][column] = d_l[column];
                spoil_access;
            end
        end
    endtask

    // --------------------------------------------------------------------------
    // CLK falling: capture, power-down entry and release
    // --------------------------------------------------------------------------
    // Q takes the captured word T_CQ_NS after CLK falling. Power-down entry bumps
    // q_tag, which drops a delivery still in flight.
    always @(delivery) begin : deliver
        reg [15:0] word;
        integer    id;
        if (delivery[79:48] == q_tag) begin
            id   = delivery[47:16];
            word = delivery[15:0];
            if (id == access_id)
                word = with_x(word, read_x_mask());
            q_word  = word;
            q_owner = id;
        end
    end

    task automatic capture;
        real        high_ns;
        real        ready_ns;
        reg         test_mode;
        reg         stored;
        reg  [15:0] word;
        integer     column;
        begin
            // decision of each column
            high_ns   = $realtime - rise_ns;
            test_mode = tm_l === 1'b1 && mc_l != 2'd0;
            for (column = 0; column < 16; column = column + 1) begin
                stored   = cell_value(a_l, column);
                ready_ns = decide_ns(threshold_mv(test_mode, mc_l, mpol_l),
                                     scale_of(a_l, column));

                // In test mode the skew pulls the comparator towards NOT MPOL from
                // the balance on. Such data reads at once, and the expected data
                // decides T_RECOVER_NS later than an unskewed read would.
                if (test_mode)
                    ready_ns = (stored === mpol_l) ? ready_ns + T_RECOVER_NS : 0.0;

                if (stored !== 1'b0 && stored !== 1'b1)
                    word[column] = 1'bx;
                else if (ready_ns <= high_ns - T_CAPTURE_NS + TIME_TOLERANCE_NS)
                    word[column] = stored;
                else
                    word[column] = test_mode ? ~mpol_l : 1'bx;
            end
            delivery <= #(T_CQ_NS) {q_tag[31:0], access_id[31:0], word};
        end
    endtask

    task automatic clock_fall;
        begin
            // read capture
            if (in_high_phase && read_possible())
                capture;
            in_high_phase = 1'b0;

            // power-down entry or release
            if (PD === 1'b1 && !asleep)
                enter_power_down;
            else if (asleep && PD === 1'b0
                     && $realtime - pd_fall_ns >= PD_RELEASE_NS - TIME_TOLERANCE_NS) begin
                asleep     = 1'b0;
                release_ns = $realtime;
            end
        end
    endtask

    always @(CLK) begin
        if (CLK === 1'b1 && clk_last !== 1'b1)
            clock_rise;
        else if (CLK === 1'b0 && clk_last === 1'b1)
            clock_fall;
        if (CLK === 1'b0 || CLK === 1'b1)
            clk_last = CLK;
    end

    // --------------------------------------------------------------------------
    // Fault planting
    // --------------------------------------------------------------------------
    task automatic check_cell(input integer address, input integer column);
        if (address < 0 || address > 15 || column < 0 || column > 15)
            $fatal(1, "model: %0s no cell at word %0d bit %0d", instance_name, address, column);
    endtask

    task automatic set_cell_scale(input integer address, input integer column, input real value);
        begin
            check_cell(address, column);
            if (!finite(value) || value < 0.0)
                $fatal(1, "model: %0s cell scale %g at word %0d bit %0d is not a usable value",
                       instance_name, value, address, column);
            cell_scale[16 * address + column]    = value;
            scale_planted[16 * address + column] = 1'b1;
        end
    endtask

    task automatic set_stuck(input integer address, input integer column, input value);
        begin
            check_cell(address, column);
            if (value !== 1'b0 && value !== 1'b1)
                $fatal(1, "model: %0s stuck value %b at word %0d bit %0d", instance_name, value, address, column);
            stuck_mask[16 * address + column]  = 1'b1;
            stuck_value[16 * address + column] = value;
        end
    endtask

    task automatic clear_faults;
        begin
            stuck_mask    = 256'd0;
            stuck_value   = 256'd0;
            scale_planted = 256'd0;
        end
    endtask

    // --------------------------------------------------------------------------
    // Start-up state
    // --------------------------------------------------------------------------
    integer column_start;
    initial
        for (column_start = 0; column_start < 16; column_start = column_start + 1)
            changed_d[column_start] = -NEVER_NS;

endmodule
