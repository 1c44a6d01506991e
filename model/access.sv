`timescale 1ns/1ps

module access;

    logic       clk = 0, csb = 1, web = 1, vhl_sel = 0;
    logic [5:0] addr = 0;
    logic [3:0] din = 0;
    logic [3:0] dout;

    rutsa dut (.*);

    localparam real period_ns = 20.0;
    real edge_ns = 0.0, tacc_ns = 0.0, pd_ns = 0.0;
    real changed_ns [4], fallen_ns [4];
    int  errors = 0;

    always #(period_ns / 2.0) clk = ~clk;

    for (genvar b = 0; b < 4; b++) begin : watch
        always @(dout[b]) changed_ns[b] = $realtime;
        always @(negedge dut.pd[b]) fallen_ns[b] = $realtime;
    end

    // the pins change at the falling edge, half a period ahead of the capture
    task automatic cycle(input logic write, input logic [3:0] data);
        @(negedge clk);
        csb = 1'b0;
        web = write;
        addr = 6'd63;
        din = data;
        @(posedge clk);
        edge_ns = $realtime;
    endtask

    task automatic timed_read(input logic [3:0] data);
        logic [3:0] previous;

        previous = dout;
        cycle(1'b1, data);
        @(negedge clk);
        if (dout !== data) begin
            $display("note: read of word 63 gave %b, expected %b", dout, data);
            errors++;
        end
        for (int b = 0; b < 4; b++) begin
            if (fallen_ns[b] > edge_ns)
                pd_ns = (fallen_ns[b] - edge_ns > pd_ns) ? fallen_ns[b] - edge_ns : pd_ns;
            else
                errors++;
            if (previous[b] === data[b])
                continue;
            if (changed_ns[b] > edge_ns)
                tacc_ns = (changed_ns[b] - edge_ns > tacc_ns) ? changed_ns[b] - edge_ns : tacc_ns;
        end
    endtask

    initial begin
        int select;
        if ($value$plusargs("vhl_sel=%d", select)) vhl_sel = select[0];

        cycle(1'b0, 4'h0);
        cycle(1'b1, 4'h0);
        @(negedge clk);
        if (dout !== 4'h0) errors++;
        cycle(1'b0, 4'hf);
        timed_read(4'hf);
        cycle(1'b0, 4'h0);
        timed_read(4'h0);

        $display("tacc_ns = %0.4f", tacc_ns);
        $display("pd_ns = %0.4f", pd_ns);
        $display("errors = %0d", errors);
        dut.report_parameters();
        $finish;
    end

endmodule
