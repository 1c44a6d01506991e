`timescale 1ns/1ps

module rutsa (
    input  logic       clk,
    input  logic       csb,
    input  logic       web,
    input  logic [5:0] addr,
    input  logic [3:0] din,
    input  logic       vhl_sel,
    output logic [3:0] dout
);

    function automatic real plusarg(input string name, input real fallback);
        real value = fallback;
        void'($value$plusargs({name, "=%f"}, value));
        return value;
    endfunction

    // model bench figures at tt unless given as plusargs
    real t_dec_ns       = plusarg("t_dec_ns", 0.662);
    real c_bl_ff        = plusarg("c_bl_ff", 56.1);
    real i_cell_ua      = plusarg("i_cell_ua", 69.3);
    real split_mv       = plusarg("split_mv", 100.0);
    real t_resolve_ns   = plusarg("t_resolve_ns", 1.167);
    real t_out_ns       = plusarg("t_out_ns", 0.954);
    real t_det_upper_ns = plusarg("t_det_upper_ns", 3.953);
    real t_det_lower_ns = plusarg("t_det_lower_ns", 4.279);
    real t_valid_ns     = plusarg("t_valid_ns", 0.068);
    real t_det_upper_bit_ns [4] = '{plusarg("t_det_upper_ns_bit0", t_det_upper_ns),
                                    plusarg("t_det_upper_ns_bit1", t_det_upper_ns),
                                    plusarg("t_det_upper_ns_bit2", t_det_upper_ns),
                                    plusarg("t_det_upper_ns_bit3", t_det_upper_ns)};
    real t_det_lower_bit_ns [4] = '{plusarg("t_det_lower_ns_bit0", t_det_lower_ns),
                                    plusarg("t_det_lower_ns_bit1", t_det_lower_ns),
                                    plusarg("t_det_lower_ns_bit2", t_det_lower_ns),
                                    plusarg("t_det_lower_ns_bit3", t_det_lower_ns)};

    logic [3:0] memory [64];
    logic [3:0] pd = 4'b1111;

    function automatic real bitline_ns();
        // fF * mV / uA gives 1e-12 s
        return c_bl_ff * split_mv / i_cell_ua * 1.0e-3;
    endfunction

    function automatic real resolved_ns();
        return t_dec_ns + bitline_ns() + t_resolve_ns;
    endfunction

    function automatic real access_ns();
        return resolved_ns() + t_out_ns;
    endfunction

    function automatic real detector_ns(input int b, input logic sel);
        return sel ? t_det_upper_bit_ns[b] : t_det_lower_bit_ns[b];
    endfunction

    function automatic real pd_ns(input int b, input logic sel);
        return resolved_ns() + detector_ns(b, sel);
    endfunction

    // pd that falls before dout is valid resets the amplifier first, so the latch keeps its bit
    function automatic logic read_fails(input int b, input logic sel);
        return detector_ns(b, sel) < t_out_ns + t_valid_ns;
    endfunction

    task automatic report_parameters();
        $display("t_dec_ns = %0.4f", t_dec_ns);
        $display("c_bl_ff = %0.4f", c_bl_ff);
        $display("i_cell_ua = %0.4f", i_cell_ua);
        $display("split_mv = %0.4f", split_mv);
        $display("t_resolve_ns = %0.4f", t_resolve_ns);
        $display("t_out_ns = %0.4f", t_out_ns);
        $display("t_det_upper_ns = %0.4f", t_det_upper_ns);
        $display("t_det_lower_ns = %0.4f", t_det_lower_ns);
        $display("t_valid_ns = %0.4f", t_valid_ns);
        for (int b = 0; b < 4; b++) begin
            $display("t_det_upper_ns_bit%0d = %0.4f", b, t_det_upper_bit_ns[b]);
            $display("t_det_lower_ns_bit%0d = %0.4f", b, t_det_lower_bit_ns[b]);
        end
    endtask

    initial dout = 'x;

    // access
    always @(posedge clk) begin
        logic       select, write, sel;
        logic [5:0] word;
        logic [3:0] data, result;

        select = csb;
        write  = web;
        word   = addr;
        data   = din;
        sel    = vhl_sel;

        // an unknown control or address may have written to any word it could reach
        if (select !== 1'b1 && write !== 1'b1) begin
            if (select === 1'b0 && write === 1'b0 && !$isunknown(word))
                memory[word] = data;
            else if (!$isunknown(word))
                memory[word] = 'x;
            else
                for (int w = 0; w < 64; w++) memory[w] = 'x;
        end

        if (select !== 1'b1 && write !== 1'b0) begin
            result = (select === 1'b0 && write === 1'b1 && !$isunknown(word)) ? memory[word] : 'x;
            for (int b = 0; b < 4; b++) begin
                if ($isunknown(sel)) begin
                    dout[b] <= #(access_ns()) 1'bx;
                    pd[b] <= #(pd_ns(b, 1'b1)) 1'b0;
                end else begin
                    if (!read_fails(b, sel))
                        dout[b] <= #(access_ns()) result[b];
                    pd[b] <= #(pd_ns(b, sel)) 1'b0;
                end
            end
        end
    end

    // pd is precharged again while clk is low
    always @(negedge clk) pd = 4'b1111;

endmodule
