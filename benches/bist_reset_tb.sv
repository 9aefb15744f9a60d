// ==============================================================================
// bist_reset_tb.sv  unknown outputs of lcm_bist after reset
// ==============================================================================
`timescale 1ns/1ps

module bist_reset_tb;

    localparam int RESET_CYCLES = 4;
    localparam int IDLE_CYCLES  = 20;
    localparam int RUN_CYCLES   = 200;

    logic        clk = 1'b0;
    logic        rst = 1'b1;
    logic        start = 1'b0;
    logic [3:0]  map_addr = 4'd0;
    logic        done, fail, map_fail;
    logic [1:0]  map_code;
    logic        mem_ce, mem_we, mem_tm, mem_mpol;
    logic [3:0]  mem_a;
    logic [15:0] mem_d;
    logic [1:0]  mem_mc;
    logic [15:0] mem_q = 16'd0;

    always #5 clk = ~clk;

    lcm_bist dut (
        .clk      (clk),
        .rst      (rst),
        .start    (start),
        .done     (done),
        .fail     (fail),
        .map_addr (map_addr),
        .map_fail (map_fail),
        .map_code (map_code),
        .mem_ce   (mem_ce),
        .mem_we   (mem_we),
        .mem_a    (mem_a),
        .mem_d    (mem_d),
        .mem_tm   (mem_tm),
        .mem_mc   (mem_mc),
        .mem_mpol (mem_mpol),
        .mem_q    (mem_q)
    );

    // --------------------------------------------------------------------------
    // Macro stand-in
    // --------------------------------------------------------------------------
    // Only the stand-in starts cleared, so an unknown seen on Q can only come
    // from the controller's own commands.
    logic [15:0] words [0:15];
    logic [15:0] read_word;
    logic        read_pending = 1'b0;

    initial for (int i = 0; i < 16; i++) words[i] = 16'd0;

    always @(posedge clk) begin
        read_pending <= 1'b0;
        if (mem_ce !== 1'b0) begin
            if (mem_we === 1'b1) begin
                words[mem_a] <= mem_d;
            end else begin
                read_word    <= $isunknown(mem_ce) || $isunknown(mem_we) ? 16'hxxxx : words[mem_a];
                read_pending <= 1'b1;
            end
        end
    end

    always @(negedge clk) if (read_pending) mem_q <= #0.3 read_word;

    // --------------------------------------------------------------------------
    // Output check
    // --------------------------------------------------------------------------
    logic [30:0] outputs;
    int          unknown = 0;
    int          checked = 0;

    assign outputs = {done, fail, map_fail, map_code, mem_ce, mem_we, mem_a, mem_d,
                      mem_tm, mem_mc, mem_mpol};

    task automatic check_cycle();
        @(posedge clk);
        #9;
        for (int i = 0; i < $bits(outputs); i++) if ($isunknown(outputs[i])) unknown++;
        checked++;
    endtask

    // --------------------------------------------------------------------------
    // Stimulus
    // --------------------------------------------------------------------------
    initial begin
        repeat (RESET_CYCLES) @(posedge clk);
        #2 rst = 1'b0;

        for (int cycle = 0; cycle < IDLE_CYCLES; cycle++) begin
            map_addr = cycle[3:0];
            check_cycle();
        end

        start = 1'b1;
        check_cycle();
        start = 1'b0;
        for (int cycle = 1; cycle < RUN_CYCLES; cycle++) begin
            map_addr = cycle[3:0];
            check_cycle();
        end

        $display("checked_cycles = %0d", checked);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
