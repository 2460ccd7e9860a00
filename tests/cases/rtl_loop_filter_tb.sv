`timescale 1ps / 1ps

module rtl_loop_filter_tb;
    logic clk = 1'b0;
    logic rst_n;
    logic start = 1'b0;
    logic run = 1'b0;
    logic decision = 1'b0;
    logic [2:0] start_gear;
    logic [5:0] preset_band;
    logic [7:0] preset_fine;

    logic [5:0] band;
    logic [7:0] fine;
    logic [2:0] gear;
    logic tracking, returned, late, cal_fail;
    logic lock, lost, equal_run;

    loop_filter filter (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .run(run),
        .decision(decision),
        .edges(5'd1),
        .start_gear(start_gear),
        .preset_band(preset_band),
        .preset_fine(preset_fine),
        .track_shift(4'd9),
        .equal_run(equal_run),
        .band(band),
        .fine(fine),
        .gear(gear),
        .tracking(tracking),
        .returned(returned),
        .late(late),
        .cal_fail(cal_fail)
    );

    lock_detect detector (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .run(run),
        .late(late),
        .tracking(tracking),
        .returned(returned),
        .gear(gear),
        .band(band),
        .fine(fine),
        .edges(5'd1),
        .lock(lock),
        .lost(lost),
        .equal_run(equal_run)
    );

    always #5000 clk = ~clk;

    // one decision a line; the codes after each rising edge are printed
    string stimulus_file;
    int file, code, cycle, value, setting;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_file)) $fatal(1, "no +stimulus file");
        if (!$value$plusargs("start_gear=%d", setting)) $fatal(1, "no +start_gear");
        start_gear = 3'(setting);
        if (!$value$plusargs("band=%d", setting)) $fatal(1, "no +band");
        preset_band = 6'(setting);
        if (!$value$plusargs("fine=%d", setting)) $fatal(1, "no +fine");
        preset_fine = 8'(setting);
        file = $fopen(stimulus_file, "r");
        if (file == 0) $fatal(1, "cannot open %s", stimulus_file);

        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #2500 rst_n = 1'b1;
        @(posedge clk);
        #2500 start = 1'b1;
        @(posedge clk);
        #2500 start = 1'b0;
        run = 1'b1;

        cycle = 0;
        forever begin
            code = $fscanf(file, "%d", value);
            if (code <= 0 && $feof(file)) break;
            if (code != 1) $fatal(1, "stimulus line %0d is not a number", cycle);
            decision = value[0];
            @(posedge clk);
            #1;
            $display("cycle %0d band %0d fine %0d gear %0d tracking %0d returned %0d hops %0d cal_fail %0d",
                     cycle, band, fine, gear, tracking, returned, filter.hops, cal_fail);
            #2499;
            cycle++;
        end
        $display("done");
        $finish;
    end
endmodule
