// ==============================================================================
// bist_tb.sv  March C- controller around the macro's model
// ==============================================================================
`timescale 1ns/1ps

module bist_tb;

    parameter real HIGH_NS   = 5.0;
    parameter real PERIOD_NS = 10.0;

    reg         clk   = 1'b0;
    reg         rst   = 1'b1;
    reg         start = 1'b0;
    wire        done;
    wire        fail;
    reg  [3:0]  map_addr = 4'd0;
    wire        map_fail;
    wire [1:0]  map_code;

    wire        ce, we, tm, mpol;
    wire [3:0]  a;
    wire [15:0] d, q;
    wire [1:0]  mc;
    wire        vdd   = 1'b1;
    wire        vss   = 1'b0;
    wire        vpre  = 1'b1;
    wire        ibias = 1'b1;

    always begin
        #(PERIOD_NS - HIGH_NS) clk = 1'b1;
        #(HIGH_NS) clk = 1'b0;
    end

    lcm_bist bist (
        .clk(clk), .rst(rst), .start(start), .done(done), .fail(fail),
        .map_addr(map_addr), .map_fail(map_fail), .map_code(map_code),
        .mem_ce(ce), .mem_we(we), .mem_a(a), .mem_d(d), .mem_tm(tm),
        .mem_mc(mc), .mem_mpol(mpol), .mem_q(q)
    );

    // CORNER names a shipped parameter file; without it the model runs at its defaults
    lugcellmargin #(
`ifdef CORNER
`include `CORNER
`endif
    ) dut (
        .CLK(clk), .CE(ce), .WE(we), .A(a), .D(d), .PD(1'b0), .TM(tm), .MC(mc),
        .MPOL(mpol), .Q(q), .VDD(vdd), .VSS(vss), .VPRE(vpre), .IBIAS(ibias)
    );

    // --------------------------------------------------------------------------
    // Planting
    // --------------------------------------------------------------------------
    // A cell passes code k if its current scale is at least the code's limit,
    // the larger over both polarities. A weak cell that must fail from code k
    // sits at the geometric mean of the limits of codes k - 1 and k.
    function automatic real limit(input integer code);
        real available_ps;
        real worst_mv;
        begin
            available_ps = 1.0e3 * (HIGH_NS - dut.T_CAPTURE_NS - dut.T_WL_NS - dut.T_COMP_NS
                                    - (code > 0 ? dut.T_RECOVER_NS : 0.0));
            case (code)
                0:       worst_mv = dut.THR_C0_MV;
                1:       worst_mv = (dut.THR_C1_P0_MV > dut.THR_C1_P1_MV) ? dut.THR_C1_P0_MV : dut.THR_C1_P1_MV;
                2:       worst_mv = (dut.THR_C2_P0_MV > dut.THR_C2_P1_MV) ? dut.THR_C2_P0_MV : dut.THR_C2_P1_MV;
                default: worst_mv = (dut.THR_C3_P0_MV > dut.THR_C3_P1_MV) ? dut.THR_C3_P0_MV : dut.THR_C3_P1_MV;
            endcase
            if (available_ps <= 0.0)
                $fatal(1, "bist_tb: no time is left for code %0d in a %0.1f ns high phase", code, HIGH_NS);
            limit = worst_mv * dut.C_BL_FF / (dut.I_CELL_UA * available_ps);
        end
    endfunction

    // --------------------------------------------------------------------------
    // Case file
    // --------------------------------------------------------------------------
    integer expected [0:15];
    integer file, status, word, column, value, line_number;
    string  text, kind, case_path;

    task read_case;
        begin
            for (word = 0; word < 16; word = word + 1) expected[word] = -1;
            if (!$value$plusargs("case=%s", case_path))
                $fatal(1, "bist_tb: no +case= file given");
            file = $fopen(case_path, "r");
            if (file == 0) $fatal(1, "bist_tb: cannot read %0s", case_path);
            line_number = 0;
            while (!$feof(file)) begin
                text = "";
                status = $fgets(text, file);
                line_number = line_number + 1;
                kind = "";
                status = $sscanf(text, "%s %d %d %d", kind, word, column, value);
                if (status <= 0 || kind.len() == 0 || kind[0] == "#") begin
                    // blank or comment
                end else if (kind == "weak" && status == 4 && word >= 0 && word < 16
                             && column >= 0 && column < 16 && value >= 1 && value <= 3) begin
                    dut.set_cell_scale(word, column, $sqrt(limit(value - 1) * limit(value)));
                end else if (kind == "stuck" && status == 4 && word >= 0 && word < 16
                             && column >= 0 && column < 16 && (value == 0 || value == 1)) begin
                    dut.set_stuck(word, column, value);
                end else if (kind == "expect" && status == 3 && word >= 0 && word < 16
                             && column >= 0 && column <= 3) begin
                    expected[word] = column;
                end else begin
                    $fatal(1, "bist_tb: %0s:%0d: cannot read \"%0s\"", case_path, line_number, text);
                end
            end
            $fclose(file);
        end
    endtask

    // --------------------------------------------------------------------------
    // Run and compare
    // --------------------------------------------------------------------------
    integer failures = 0;
    integer cycles;
    bit     any_expected;

    initial begin
        read_case;

        // controls change 1 ns after CLK rising, clear of the sampling edge
        repeat (3) @(posedge clk);
        #1 rst = 1'b0;
        @(posedge clk);
        #1 start = 1'b1;
        @(posedge clk);
        #1 start = 1'b0;

        cycles = 0;
        while (done !== 1'b1 && cycles < 20000) begin
            @(posedge clk);
            cycles = cycles + 1;
        end
        if (done !== 1'b1) $fatal(1, "bist_tb: done did not rise within 20000 cycles");

        any_expected = 0;
        for (word = 0; word < 16; word = word + 1) begin
            map_addr = word;
            #1;
            if (expected[word] >= 0) any_expected = 1;
            if (expected[word] < 0 && map_fail !== 1'b0) begin
                $display("bist_tb: word %0d failed at code %0d, expected to pass", word, map_code);
                failures = failures + 1;
            end else if (expected[word] >= 0 && (map_fail !== 1'b1 || map_code !== expected[word])) begin
                $display("bist_tb: word %0d: fail %b code %0d, expected code %0d", word, map_fail, map_code, expected[word]);
                failures = failures + 1;
            end
        end
        if (fail !== any_expected) begin
            $display("bist_tb: fail is %b, expected %b", fail, any_expected);
            failures = failures + 1;
        end
        $display("case_cycles = %0d", cycles);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
