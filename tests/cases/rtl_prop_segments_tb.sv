`timescale 1ps / 1fs

module rtl_prop_segments_tb #(parameter int RESET_GAIN = 'h09);
    logic ref_clk = 1'b0;
    logic div_clk = 1'b0;
    logic decision = 1'b0;
    logic rst_n = 1'b0;
    logic [3:0] reg_addr = 4'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic reg_we = 1'b0;

    logic [7:0] reg_rdata;
    logic lock, alarm_freq, alarm_ref, bias_en;
    logic [5:0] band;
    logic [7:0] fine;
    logic [1:0] prop_seg;
    logic [3:0] p;

    pll_ctrl #(.RESET_GAIN(RESET_GAIN)) dut (.*);

    always #5000 ref_clk = ~ref_clk;

    // the band is forced, so the mapping is read without running a search
    initial begin
        repeat (4) @(posedge ref_clk);
        for (int code = 0; code < 64; code++) begin
            force dut.band = 6'(code);
            #10;
            $display("band %0d segments %0d", code, prop_seg);
        end
        release dut.band;
        $display("done");
        $finish;
    end
endmodule
