// ==============================================================================
// model_access_tb.sv  the model's access time, as the access bench finds it
// ==============================================================================
`timescale 1ns/1ps

module model_access_tb;

    reg         CLK  = 1'b0;
    reg         CE   = 1'b0;
    reg         WE   = 1'b0;
    reg  [3:0]  A    = 4'd0;
    reg  [15:0] D    = 16'h0000;
    reg         PD   = 1'b0;
    reg         TM   = 1'b0;
    reg  [1:0]  MC   = 2'd0;
    reg         MPOL = 1'b0;
    wire [15:0] Q;
    wire        VDD   = 1'b1;
    wire        VSS   = 1'b0;
    wire        VPRE  = 1'b1;
    wire        IBIAS = 1'b1;

    lugcellmargin #(
`include "model_params.svh"
    ) dut (
        .CLK(CLK), .CE(CE), .WE(WE), .A(A), .D(D), .PD(PD), .TM(TM), .MC(MC),
        .MPOL(MPOL), .Q(Q), .VDD(VDD), .VSS(VSS), .VPRE(VPRE), .IBIAS(IBIAS)
    );

    // ---- access search constants ---------------------------------------------
    localparam real STEP_NS = 0.1;    // the access bench's resolution step
    localparam real LONG_NS = 5.0;
    localparam real SHORT_NS = 0.05;

    real clock_fall = 0.0;
    real q_change   = 0.0;
    always @(Q) q_change = $realtime;

    // One cycle: inputs 2.5 ns before CLK rises, CLK high for `high` ns, then
    // 2.5 ns of low phase.
    task cycle(input ce, input we, input [3:0] address, input [15:0] data, input real high);
        begin
            CE = ce;
            WE = we;
            A  = address;
            D  = data;
            #2.5 CLK = 1'b1;
            #(high) CLK = 1'b0;
            clock_fall = $realtime;
            #2.5;
        end
    endtask

    // Reads 1, 0, 1 as the access bench does: a warm-up read of word 4 with
    // the long phase, then word 3 and word 4 with the phase under test. Q is
    // taken 2 ns after each fall. q_ns is the slower Q of the two.
    real q_ns;

    task reads(input real high, output bit right);
        reg [15:0] first;
        reg [15:0] second;
        real q_first;
        begin
            cycle(1'b1, 1'b0, 4'd4, 16'h0000, LONG_NS);
            cycle(1'b1, 1'b0, 4'd3, 16'h0000, high);
            first = Q;
            q_first = q_change - clock_fall;
            cycle(1'b1, 1'b0, 4'd4, 16'h0000, high);
            second = Q;
            q_ns = (q_change - clock_fall > q_first) ? q_change - clock_fall : q_first;
            right = (first === 16'h0000) && (second === 16'hFFFF);
        end
    endtask

    real lo, hi, phase;
    bit  right;

    initial begin
        // pattern
        cycle(1'b1, 1'b1, 4'd4, 16'hFFFF, LONG_NS);
        cycle(1'b1, 1'b1, 4'd3, 16'h0000, LONG_NS);

        // known ends
        reads(LONG_NS, right);
        if (!right) $fatal(1, "model_access: the long phase does not read 1, 0, 1");
        reads(SHORT_NS, right);
        if (right) $fatal(1, "model_access: a %0.2f ns phase still reads right", SHORT_NS);

        // bisection to 1 ps
        lo = SHORT_NS;
        hi = LONG_NS;
        while (hi - lo > 0.001) begin
            reads((lo + hi) / 2.0, right);
            if (right) hi = (lo + hi) / 2.0;
            else       lo = (lo + hi) / 2.0;
        end

        // the phase one step above the bound, and its Q
        phase = hi + STEP_NS;
        reads(phase, right);
        if (!right) $fatal(1, "model_access: the phase above the bound reads wrong");
        $display("model_phase_ns = %0.4f", hi);
        $display("model_q_ns = %0.4f", q_ns);
        $display("model_access_ns = %0.4f", phase + q_ns);
        $finish;
    end

endmodule
