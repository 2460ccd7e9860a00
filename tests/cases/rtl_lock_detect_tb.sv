`timescale 1ps / 1ps

module rtl_lock_detect_tb;
    logic clk = 1'b0;
    logic rst_n;
    logic start = 1'b0;
    logic run = 1'b0;
    logic late = 1'b0;
    logic tracking = 1'b0;
    logic returned = 1'b0;
    logic [2:0] gear = 3'd0;
    logic [5:0] band = 6'd0;
    logic [7:0] fine = 8'd0;
    logic [4:0] edges = 5'd0;
    logic lock, lost, equal_run;

    lock_detect dut (.*);

    always #5000 clk = ~clk;

    // one line a reference cycle: late tracking returned gear band fine edges
    string stimulus_file;
    int file, code, cycle;
    int values [7];
    logic lock_last = 1'b0;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_file)) $fatal(1, "no +stimulus file");
        file = $fopen(stimulus_file, "r");
        if (file == 0) $fatal(1, "cannot open %s", stimulus_file);

        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        run = 1'b1;

        cycle = 0;
        forever begin
            code = $fscanf(file, "%d %d %d %d %d %d %d", values[0], values[1], values[2], values[3],
                           values[4], values[5], values[6]);
            if (code <= 0 && $feof(file)) break;
            if (code != 7) $fatal(1, "stimulus line %0d is not 7 numbers", cycle);
            {late, tracking, returned} = {values[0][0], values[1][0], values[2][0]};
            gear = 3'(values[3]);
            band = 6'(values[4]);
            fine = 8'(values[5]);
            edges = 5'(values[6]);
            #1;
            if (equal_run) $display("equal_run %0d", cycle);
            @(posedge clk);
            #1;
            if (lost) $display("lost %0d", cycle);
            if (lock && !lock_last) $display("lock %0d", cycle);
            if (!lock && lock_last) $display("drop %0d", cycle);
            lock_last = lock;
            @(negedge clk);
            cycle++;
        end
        $display("cycles %0d", cycle);
        $display("done");
        $finish;
    end
endmodule
