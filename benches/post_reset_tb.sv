`timescale 1ns/1ps

module post_reset_tb;

    localparam real PERIOD_NS = 20.0;
    localparam int  WIDTH = 15;

    logic       clk = 1'b0;
    logic       clock_on = 1'b0;
    logic       rst_n = 1'bx;
    logic       user_csb = 1'bx;
    logic       user_web = 1'bx;
    logic [5:0] user_addr = 'x;
    logic [3:0] user_din = 'x;
    logic [3:0] macro_dout = 'x;
    logic       macro_csb, macro_web, macro_vhl_sel;
    logic [5:0] macro_addr;
    logic [3:0] macro_din;
    logic       post_done, post_fail;

    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] unknown = '0;
    int               samples = 0;
    int               count = 0;
    string            names [WIDTH];

    post dut (
        .clk, .rst_n,
        .user_csb, .user_web, .user_addr, .user_din,
        .macro_csb, .macro_web, .macro_addr, .macro_din, .macro_vhl_sel, .macro_dout,
        .post_done, .post_fail
    );

    assign outputs = {macro_csb, macro_web, macro_addr, macro_din, macro_vhl_sel, post_done, post_fail};

    always #(PERIOD_NS / 2) if (clock_on) clk = !clk;

    task automatic sample();
        samples++;
        for (int b = 0; b < WIDTH; b++)
            if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1)
                unknown[b] = 1'b1;
    endtask

    initial begin
        names[14] = "macro_csb";
        names[13] = "macro_web";
        for (int b = 0; b < 6; b++)
            names[7 + b] = $sformatf("macro_addr[%0d]", b);
        for (int b = 0; b < 4; b++)
            names[3 + b] = $sformatf("macro_din[%0d]", b);
        names[2] = "macro_vhl_sel";
        names[1] = "post_done";
        names[0] = "post_fail";

        // reset from power-up, before any clock edge
        #1 rst_n = 1'b0;
        #1 sample();

        // clock running in reset
        clock_on = 1'b1;
        repeat (4) begin
            @(negedge clk);
            sample();
        end

        // release between edges, with the user's ports and dout still unknown
        #3 rst_n = 1'b1;
        repeat (100) begin
            @(negedge clk);
            sample();
        end
        {user_csb, user_web, user_addr, user_din} = '1;

        // reset again in the middle of the test, then run to the hand-over
        repeat (200) @(negedge clk);
        #7 rst_n = 1'b0;
        #1 sample();
        repeat (2) begin
            @(negedge clk);
            sample();
        end
        rst_n = 1'b1;
        for (int c = 0; c < 1200 && post_done !== 1'b1; c++) begin
            @(negedge clk);
            sample();
        end
        if (post_done !== 1'b1)
            $display("error: post_done still low after 1200 cycles");
        repeat (4) begin
            @(negedge clk);
            sample();
        end

        for (int b = WIDTH - 1; b >= 0; b--)
            if (unknown[b]) begin
                count++;
                $display("error: %s was unknown after reset", names[b]);
            end
        $display("result samples %0d unknown %0d done %b", samples, count, post_done);
        $finish;
    end

endmodule
