`timescale 1ps / 1ps

module reset_tb;
    logic ref_clk = 1'b0;
    logic div_clk = 1'b0;
    logic decision = 1'b0;
    logic rst_n;
    logic [3:0] reg_addr = 4'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic reg_we = 1'b0;

    logic [7:0] reg_rdata;
    logic lock, alarm_freq, alarm_ref, bias_en;
    logic [5:0] band;
    logic [7:0] fine;
    logic [3:0] prop_seg;
    logic [3:0] p;

    pll_ctrl dut (.*);

    always #5000 ref_clk = ~ref_clk;
    // a divided clock near the reference, as in lock
    always #4900 div_clk = ~div_clk;

    logic [33:0] outputs;
    assign outputs = {reg_rdata, lock, alarm_freq, alarm_ref, bias_en, band, fine, prop_seg, p};

    // a bit counts once, whenever it is first seen unknown
    logic [33:0] seen_unknown = '0;
    task automatic look();
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
            if ($isunknown(outputs[bit_index])) seen_unknown[bit_index] = 1'b1;
    endtask

    int checks = 0;
    initial begin
        rst_n = 1'b0;
        #1000 look();
        checks++;

        // in reset, then out of it, through the register read-back
        repeat (3) @(negedge ref_clk) begin
            look();
            checks++;
        end
        // through the bias wait, the band search and into the loop; one write to register 8
        // takes a finished monitor count
        rst_n = 1'b1;
        for (int cycle = 0; cycle < 1600; cycle++) begin
            @(negedge ref_clk);
            decision = cycle[0] ^ cycle[3];
            reg_addr = 4'(cycle % 10);
            reg_we = cycle == 1400;
            if (reg_we) reg_addr = 4'd8;
            look();
            checks++;
        end

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", $countones(seen_unknown));
        $finish;
    end
endmodule
