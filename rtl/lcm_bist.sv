// ==============================================================================
// lcm_bist.sv  March C- self-test controller
// ==============================================================================
`timescale 1ns/1ps

module lcm_bist (
    input  logic        clk,
    input  logic        rst,
    input  logic        start,
    output logic        done,
    output logic        fail,

    input  logic [3:0]  map_addr,
    output logic        map_fail,
    output logic [1:0]  map_code,

    output logic        mem_ce,
    output logic        mem_we,
    output logic [3:0]  mem_a,
    output logic [15:0] mem_d,
    output logic        mem_tm,
    output logic [1:0]  mem_mc,
    output logic        mem_mpol,
    input  logic [15:0] mem_q
);

    // --------------------------------------------------------------------------
    // March C- elements
    // --------------------------------------------------------------------------
    localparam logic [2:0] W0         = 3'd0;
    localparam logic [2:0] UP_R0_W1   = 3'd1;
    localparam logic [2:0] UP_R1_W0   = 3'd2;
    localparam logic [2:0] DOWN_R0_W1 = 3'd3;
    localparam logic [2:0] DOWN_R1_W0 = 3'd4;
    localparam logic [2:0] R0         = 3'd5;

    localparam logic [1:0] IDLE  = 2'd0;
    localparam logic [1:0] RUN   = 2'd1;
    localparam logic [1:0] DRAIN = 2'd2;

    function automatic logic [2:0] next_element(input logic [2:0] element);
        case (element)
            W0:         next_element = UP_R0_W1;
            UP_R0_W1:   next_element = UP_R1_W0;
            UP_R1_W0:   next_element = DOWN_R0_W1;
            DOWN_R0_W1: next_element = DOWN_R1_W0;
            DOWN_R1_W0: next_element = R0;
            default:    next_element = W0;
        endcase
    endfunction

    // --------------------------------------------------------------------------
    // Sequencer
    // --------------------------------------------------------------------------
    logic [1:0] state;
    logic [1:0] code;
    logic [2:0] element;
    logic       step;
    logic [3:0] address;

    logic       running;
    logic       single_op;
    logic       is_read;
    logic       read_value;
    logic       write_value;
    logic       last_step;
    logic [3:0] word;

    assign running     = state == RUN;
    assign single_op   = element == W0 || element == R0;
    assign is_read     = element == R0 || (element != W0 && !step);
    assign read_value  = element == UP_R1_W0 || element == DOWN_R1_W0;
    assign write_value = element == UP_R0_W1 || element == DOWN_R0_W1;
    assign last_step   = single_op || step;
    assign word        = (element == DOWN_R0_W1 || element == DOWN_R1_W0) ? ~address : address;

    // --------------------------------------------------------------------------
    // Macro commands, launched at CLK falling
    // --------------------------------------------------------------------------
    // The macro samples at CLK rising, so launching half a cycle early gives
    // 5 ns of setup and of hold at its pins without hold buffers.
    logic data;

    always_ff @(negedge clk) begin
        if (rst) begin
            mem_ce   <= 1'b0;
            mem_we   <= 1'b0;
            mem_a    <= 4'd0;
            data     <= 1'b0;
            mem_tm   <= 1'b0;
            mem_mc   <= 2'd0;
            mem_mpol <= 1'b0;
        end else begin
            mem_ce   <= running;
            mem_we   <= running && !is_read;
            mem_a    <= running ? word : 4'd0;
            data     <= running && write_value;
            mem_tm   <= running && code != 2'd0;
            mem_mc   <= running ? code : 2'd0;
            mem_mpol <= running && read_value;
        end
    end

    assign mem_d = {16{data}};

    // --------------------------------------------------------------------------
    // Read check pipeline
    // --------------------------------------------------------------------------
    // A command held in the sequencer during cycle n reaches the macro at
    // rising edge n + 1 and its word is sampled at rising edge n + 2.
    logic       check_read;
    logic       check_value;
    logic [3:0] check_word;
    logic [1:0] check_code;
    logic       mismatch;

    assign mismatch = mem_q != {16{check_value}};

    // --------------------------------------------------------------------------
    // Fail map
    // --------------------------------------------------------------------------
    logic [15:0] failed;
    logic [1:0]  lowest_code [0:15];

    assign map_fail = failed[map_addr];
    assign map_code = lowest_code[map_addr];
    assign fail     = done && failed != 16'd0;

    // --------------------------------------------------------------------------
    // Sequencer, check and map registers
    // --------------------------------------------------------------------------
    always_ff @(posedge clk) begin
        if (rst) begin
            state       <= IDLE;
            code        <= 2'd0;
            element     <= W0;
            step        <= 1'b0;
            address     <= 4'd0;
            done        <= 1'b0;
            check_read  <= 1'b0;
            check_value <= 1'b0;
            check_word  <= 4'd0;
            check_code  <= 2'd0;
            failed      <= 16'd0;
            for (int i = 0; i < 16; i++) lowest_code[i] <= 2'd0;
        end else begin
            check_read  <= running && is_read;
            check_value <= read_value;
            check_word  <= word;
            check_code  <= code;

            case (state)
                IDLE: begin
                    if (start) begin
                        state   <= RUN;
                        code    <= 2'd0;
                        element <= W0;
                        step    <= 1'b0;
                        address <= 4'd0;
                        done    <= 1'b0;
                        failed  <= 16'd0;
                        for (int i = 0; i < 16; i++) lowest_code[i] <= 2'd0;
                    end
                end

                RUN: begin
                    step <= !last_step;
                    if (last_step) begin
                        address <= address + 4'd1;
                        if (address == 4'd15) begin
                            if (element == R0) begin
                                element <= W0;
                                code    <= code + 2'd1;
                                if (code == 2'd3) state <= DRAIN;
                            end else begin
                                element <= next_element(element);
                            end
                        end
                    end
                end

                default: begin
                    state <= IDLE;
                    done  <= 1'b1;
                end
            endcase

            // Codes run upward, so the first failure of a word is its lowest
            // code. A run's last read is checked in the DRAIN cycle, never
            // in IDLE, so this never meets the clear on start.
            if (check_read && mismatch && !failed[check_word]) begin
                failed[check_word]      <= 1'b1;
                lowest_code[check_word] <= check_code;
            end
        end
    end

endmodule
