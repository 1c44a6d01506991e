`timescale 1ns/1ps

module post_tb;

    localparam real PERIOD_NS = 20.0;
    localparam int  DONE_LIMIT = 2000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       user_csb = 1'b1;
    logic       user_web = 1'b1;
    logic [5:0] user_addr = '0;
    logic [3:0] user_din = '0;
    logic       macro_csb, macro_web, macro_vhl_sel;
    logic [5:0] macro_addr;
    logic [3:0] macro_din, macro_dout;
    logic       post_done, post_fail;

    int         expect_vhl_sel = 1;
    int         expect_fail = 0;
    int         seed = 1;
    int         checks = 0;
    int         failures = 0;
    int         commands = 0;
    int         cycles;
    logic [3:0] data [64];

    post dut (
        .clk, .rst_n,
        .user_csb, .user_web, .user_addr, .user_din,
        .macro_csb, .macro_web, .macro_addr, .macro_din, .macro_vhl_sel, .macro_dout,
        .post_done, .post_fail
    );

    rutsa macro (
        .clk, .csb(macro_csb), .web(macro_web), .addr(macro_addr), .din(macro_din),
        .vhl_sel(macro_vhl_sel), .dout(macro_dout)
    );

    always #(PERIOD_NS / 2) clk = !clk;

    task automatic check(input logic pass, input string what);
        checks++;
        if (pass !== 1'b1) begin
            failures++;
            $display("error at %0t ps: %s", $time, what);
        end
    endtask

    // self-test commands against the expected order
    always @(posedge clk) begin
        int   attempt, step;
        logic write, invert;
        logic [5:0] word;
        logic [3:0] pattern;

        if (rst_n && post_done !== 1'b1 && macro_csb !== 1'b1) begin
            attempt = commands / 256;
            step    = commands % 256;
            invert  = step >= 128;
            write   = step % 128 < 64;
            word    = step % 64;
            pattern = {4{word[2] ^ word[0] ^ invert}};
            check(macro_csb === 1'b0 && macro_web === !write && macro_addr === word
                  && (!write || macro_din === pattern) && macro_vhl_sel === (attempt == 0),
                  $sformatf("command %0d is csb %b web %b addr %0d din %h vhl_sel %b",
                            commands, macro_csb, macro_web, macro_addr, macro_din, macro_vhl_sel));
            commands++;
        end
    end

    task automatic user_access(input logic write, input logic [5:0] word, input logic [3:0] value);
        @(negedge clk);
        user_csb  = 1'b0;
        user_web  = !write;
        user_addr = word;
        user_din  = value;
        @(negedge clk);
        user_csb  = 1'b1;
    endtask

    initial begin
        void'($value$plusargs("expect_vhl_sel=%d", expect_vhl_sel));
        void'($value$plusargs("expect_fail=%d", expect_fail));
        void'($value$plusargs("seed=%d", seed));

        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        // the user's ports must be ignored while the test runs
        for (cycles = 0; cycles < DONE_LIMIT && post_done !== 1'b1; cycles++) begin
            @(negedge clk);
            {user_csb, user_web, user_addr, user_din} = $random(seed);
        end
        user_csb = 1'b1;

        check(post_done === 1'b1, $sformatf("post_done still low after %0d cycles", DONE_LIMIT));
        check(macro_vhl_sel === 1'(expect_vhl_sel),
              $sformatf("vhl_sel is %b, not %0d", macro_vhl_sel, expect_vhl_sel));
        check(post_fail === 1'(expect_fail), $sformatf("post_fail is %b, not %0d", post_fail, expect_fail));
        check(commands == (expect_vhl_sel ? 256 : 512),
              $sformatf("the test made %0d accesses", commands));

        // handed-over ports
        if (post_done === 1'b1 && !expect_fail) begin
            for (int w = 0; w < 64; w++) begin
                data[w] = $random(seed);
                user_access(1'b1, w, data[w]);
            end
            for (int w = 63; w >= 0; w--) begin
                user_access(1'b0, w, 4'h0);
                check(macro_dout === data[w],
                      $sformatf("user read of word %0d gave %h, not %h", w, macro_dout, data[w]));
            end
        end

        check(post_done === 1'b1 && macro_vhl_sel === 1'(expect_vhl_sel) && post_fail === 1'(expect_fail),
              "post_done, post_fail or vhl_sel moved after the hand-over");

        $display("result checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule
