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
    logic [3:0] prop_seg;
    logic [3:0] p;

    pll_ctrl #(.RESET_GAIN(RESET_GAIN)) dut (.*);

    // the table as the testbench feeds it
    logic [3:0] ratio_in;
    logic [5:0] band_in;
    logic [3:0] table_code;
    prop_table reference (.ratio(ratio_in), .band_group(band_in[5:2]), .code(table_code));

    always #5000 ref_clk = ~ref_clk;

    `include "rtl_register_tasks.svh"

    // the band is forced, so the segments are read without running a search
    task automatic sweep(input string label, input logic [7:0] gain);
        for (int code = 0; code < 64; code++) begin
            band_in = 6'(code);
            #10;
            $display("%s %0d ratio %0d band %0d segments %0d table %0d", label, gain, p, code, prop_seg,
                     table_code);
        end
    endtask

    logic [7:0] gain;
    initial begin
        force dut.band = band_in;
        repeat (3) @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (3) @(negedge ref_clk);
        read(4'd4, gain);
        $display("reset gain %0d", gain);

        // ratio and band move apart, with the reset gain
        for (int ratio = 0; ratio < 16; ratio++) begin
            write(4'd1, 8'(ratio));
            ratio_in = 4'(ratio);
            sweep("ratio_sweep", gain);
        end

        // every gain through the register port, read back, at one ratio
        write(4'd1, 8'd9);
        ratio_in = 4'd9;
        for (int value = 0; value < 256; value++) begin
            write(4'd4, 8'(value));
            read(4'd4, gain);
            $display("written %0d gain %0d", value, gain);
            sweep("gain_sweep", 8'(value));
        end
        $display("done");
        $finish;
    end
endmodule
