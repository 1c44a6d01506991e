`timescale 1ns/1ps

module post (
    input  logic       clk,
    input  logic       rst_n,

    // user side
    input  logic       user_csb,
    input  logic       user_web,
    input  logic [5:0] user_addr,
    input  logic [3:0] user_din,

    // macro side
    output logic       macro_csb,
    output logic       macro_web,
    output logic [5:0] macro_addr,
    output logic [3:0] macro_din,
    output logic       macro_vhl_sel,
    input  logic [3:0] macro_dout,

    output logic       post_done,
    output logic       post_fail
);

    typedef enum logic [2:0] {IDLE, WRITE, READ, SETTLE, DECIDE, DONE} state_t;

    state_t     state;
    logic [1:0] reset_sync;
    logic       reset_n;
    logic [5:0] address;
    logic       inverse;
    logic       check;
    logic [3:0] expected;
    logic       error;
    logic [3:0] pattern;

    // checkerboard of row parity addr[2] and column parity addr[0]
    assign pattern = {4{address[2] ^ address[0] ^ inverse}};

    // reset synchronizer
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state         <= IDLE;
            address       <= '0;
            inverse       <= 1'b0;
            check         <= 1'b0;
            expected      <= '0;
            error         <= 1'b0;
            macro_vhl_sel <= 1'b1;
            post_done     <= 1'b0;
            post_fail     <= 1'b0;
        end else begin
            // read captured at the last edge, its dout due now
            check    <= state == READ;
            expected <= pattern;

            // the model leaves a bit unknown until its first good read, and an unknown
            // compare takes the else branch, so it counts as an error as a stuck bit does
            if (!check || macro_dout == expected)
                error <= error;
            else
                error <= 1'b1;

            case (state)
                IDLE:
                    state <= WRITE;

                WRITE: begin
                    address <= address + 6'd1;
                    if (address == 6'd63)
                        state <= READ;
                end

                READ: begin
                    address <= address + 6'd1;
                    if (address == 6'd63) begin
                        inverse <= !inverse;
                        if (inverse)
                            state <= SETTLE;
                        else
                            state <= WRITE;
                    end
                end

                SETTLE:
                    state <= DECIDE;

                // fall back to the lower pair once, then hand over
                DECIDE:
                    if (error && macro_vhl_sel) begin
                        macro_vhl_sel <= 1'b0;
                        error         <= 1'b0;
                        state         <= WRITE;
                    end else begin
                        post_fail <= error;
                        post_done <= 1'b1;
                        state     <= DONE;
                    end

                default:
                    state <= DONE;
            endcase
        end
    end

    // port mux
    always_comb begin
        if (post_done) begin
            macro_csb  = user_csb;
            macro_web  = user_web;
            macro_addr = user_addr;
            macro_din  = user_din;
        end else begin
            macro_csb  = !(state == WRITE || state == READ);
            macro_web  = state != WRITE;
            macro_addr = address;
            macro_din  = pattern;
        end
    end

endmodule
