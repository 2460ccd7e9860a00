`timescale 1ps / 1fs

module rtl_band_search_tb;
    logic ref_clk = 1'b0;
    logic div_clk = 1'b0;
    logic rst_n;
    logic start = 1'b0;

    logic [4:0] edges;
    logic [5:0] band;
    logic busy, done, fail;

    edge_counter #(.WIDTH(5)) counter (
        .source_clk(div_clk),
        .source_rst_n(rst_n),
        .clk(ref_clk),
        .rst_n(rst_n),
        .edges(edges)
    );

    band_search dut (
        .clk(ref_clk),
        .rst_n(rst_n),
        .start(start),
        .edges(edges),
        .band(band),
        .busy(busy),
        .done(done),
        .fail(fail)
    );

    always #5000 ref_clk = ~ref_clk;

    // ring model: one divided-clock period a band, in ps, from the file given by +periods
    real period [0:63];
    string periods_file;
    int file, code;
    bit no_clock;

    initial begin
        if (!$value$plusargs("periods=%s", periods_file)) $fatal(1, "no +periods file");
        file = $fopen(periods_file, "r");
        if (file == 0) $fatal(1, "cannot open %s", periods_file);
        for (int index = 0; index < 64; index++) begin
            code = $fscanf(file, "%f", period[index]);
            if (code != 1) $fatal(1, "periods file ends at band %0d", index);
        end
        $fclose(file);
        no_clock = $test$plusargs("no_clock");
    end

    initial begin
        wait (rst_n === 1'b1);
        #1237;
        if (!no_clock) forever #(period[band] / 2.0) div_clk = ~div_clk;
    end

    int cycle = 0;
    int start_cycle;
    always @(posedge ref_clk) begin
        cycle++;
        if (dut.window_end)
            $display("step %0d band %0d count %0d", dut.step, dut.trial, dut.total_next);
        if (done) begin
            $display("result %0d fail %0d cycles %0d", band, fail, cycle - start_cycle);
            $display("done");
            $finish;
        end
    end

    initial begin
        rst_n = 1'b0;
        repeat (3) @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (3) @(negedge ref_clk);
        start = 1'b1;
        start_cycle = cycle + 1;
        @(negedge ref_clk);
        start = 1'b0;
        repeat (2000) @(negedge ref_clk);
        $fatal(1, "the search did not finish");
    end
endmodule
