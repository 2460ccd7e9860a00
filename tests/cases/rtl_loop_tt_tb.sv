`timescale 1ps / 1fs

module rtl_loop_tt_tb #(
    parameter int RESET_CTRL = 'h85,
    parameter int RESET_RATIO = 0,
    parameter int RESET_PRESET_BAND = 32,
    parameter int RESET_PRESET_FINE = 128,
    parameter int BIAS_WAIT = 100,
    parameter int CODES_FROM_RESET = 0,
    parameter int OUT_BITS = 34
);
    logic ref_clk = 1'b0;
    logic div_clk = 1'b0;
    logic decision = 1'b0;
    logic rst_n;
    logic [OUT_BITS-1:0] out;

    pll_cosim #(
        .RESET_CTRL(RESET_CTRL),
        .RESET_RATIO(RESET_RATIO),
        .RESET_PRESET_BAND(RESET_PRESET_BAND),
        .RESET_PRESET_FINE(RESET_PRESET_FINE),
        .BIAS_WAIT(BIAS_WAIT),
        .CODES_FROM_RESET(CODES_FROM_RESET[0])
    ) dut (
        .in({ref_clk, div_clk, decision, rst_n, 1'b0, 4'd0, 8'd0}),
        .out(out)
    );

    always #5000 ref_clk = ~ref_clk;

    // +div_ps=0 holds the divided clock low, as the settle bench does
    real div_period;
    initial begin
        if (!$value$plusargs("div_ps=%f", div_period)) $fatal(1, "no +div_ps");
        if (div_period > 0) begin
            #3217;
            forever #(div_period / 2.0) div_clk = ~div_clk;
        end
    end

    // one decision a reference cycle, set 2 ns after the rising edge; the outputs are printed
    // just before the next rising edge
    string stimulus_file;
    int file, code, value, cycle;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_file)) $fatal(1, "no +stimulus file");
        file = $fopen(stimulus_file, "r");
        if (file == 0) $fatal(1, "cannot open %s", stimulus_file);

        rst_n = 1'b0;
        repeat (3) @(posedge ref_clk);
        #1000 rst_n = 1'b1;
        cycle = 0;
        forever begin
            @(posedge ref_clk);
            #2000;
            code = $fscanf(file, "%d", value);
            if (code <= 0 && $feof(file)) break;
            if (code != 1) $fatal(1, "stimulus line %0d is not a number", cycle);
            decision = value[0];
            #7900;
            $display("cycle %0d out %h", cycle, out);
            cycle++;
        end
        $display("done");
        $finish;
    end
endmodule
