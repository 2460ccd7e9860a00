`timescale 1ps / 1fs

module rtl_pll_ctrl_tb #(parameter int LOCK_TIMEOUT = 4096);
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

    pll_ctrl #(.LOCK_TIMEOUT(LOCK_TIMEOUT)) dut (.*);

    // ring model: 3 % a band, 1/170 of a band a fine code, 30 ppm a proportional unit switched in
    // by the inverted decision; the divided clock runs at the reference at band 20.3 and fine 128
    real fixed_period, period;
    real speed_up = 0.0;
    bit ref_running = 1'b1;
    bit div_running = 1'b1;
    always #5000 ref_clk = ref_running ? ~ref_clk : 1'b0;

    always_comb begin
        period = 10000.0 * (1.03 ** (band - 20.3)) * (1.03 ** ((fine - 128.0) / 170.0));
        if (!decision) period = period * (1.0 + 30e-6 * prop_seg);
        period = period / (1.0 + speed_up);
        if (fixed_period > 0) period = fixed_period;
    end

    initial begin
        if (!$value$plusargs("div_ps=%f", fixed_period)) fixed_period = 0;
        #3217;
        forever begin
            #(period / 2.0);
            div_clk = div_running ? ~div_clk : 1'b0;
        end
    end

    // the detector samples the reference at the divided clock's rising edge
    always @(posedge div_clk) decision <= #20 ref_clk;

    int cycle = 0;
    always @(posedge ref_clk) cycle++;

    logic lock_last = 1'b0;
    always @(posedge ref_clk) begin
        #1;
        if (lock != lock_last) $display("lock cycle %0d value %0d band %0d fine %0d", cycle, lock, band, fine);
        lock_last = lock;
    end
    always @(posedge ref_clk)
        if (dut.search_done) $display("search cycle %0d band %0d fail %0d", cycle, dut.search_band, dut.search_fail);
    always @(alarm_freq) if (rst_n) $display("alarm_freq cycle %0d value %0d", cycle, alarm_freq);
    always @(alarm_ref) if (rst_n) $display("alarm_ref cycle %0d value %0d time %0d", cycle, alarm_ref, $time / 1000);
    always @(dut.armed) if (rst_n) $display("armed cycle %0d value %0d", cycle, dut.armed);
    always @(band) if (lock) $display("hop cycle %0d band %0d fine %0d", cycle, band, fine);

    // codes the loop starts from
    logic loop_last = 1'b0;
    always @(posedge ref_clk) begin
        #1;
        if (dut.loop_active && !loop_last) $display("loop cycle %0d band %0d fine %0d", cycle, band, fine);
        loop_last = dut.loop_active;
    end

    // gear statistics from the first lock on
    bit counting_gears = 1'b0;
    int returns = 0, tracking_cycles = 0, returned_cycles = 0, stay = 0, longest = 0;
    logic returned_last = 1'b0;
    always @(posedge ref_clk) begin
        #1;
        if (counting_gears) begin
            if (dut.returned && !returned_last) returns++;
            if (dut.tracking) stay++;
            else stay = 0;
            if (stay > longest) longest = stay;
            tracking_cycles += dut.tracking;
            returned_cycles += dut.returned;
        end
        returned_last = dut.returned;
    end

    `include "rtl_register_tasks.svh"

    string scenario;
    logic [7:0] low, high, status, control;
    logic [10:0] snapshot;
    int hold_cycles, write_cycle, write_value;

    initial begin
        if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "no +scenario");
        if (!$value$plusargs("cycles=%d", hold_cycles)) hold_cycles = 0;
        if (!$value$plusargs("write_cycle=%d", write_cycle)) write_cycle = 0;
        if (!$value$plusargs("write_value=%d", write_value)) write_value = 0;
        rst_n = 1'b0;

        // a reference dead from power-up: reset is released by time
        if (scenario == "dead_reference") begin
            ref_running = 1'b0;
            #30000;
        end else begin
            repeat (3) @(negedge ref_clk);
        end
        rst_n = 1'b1;
        $display("reset time %0d", $time / 1000);

        if (scenario == "dead_reference") #(hold_cycles * 10000);

        if (scenario == "startup" || scenario == "relock") begin
            wait (lock === 1'b1);
            counting_gears = 1'b1;
            repeat (1200) @(negedge ref_clk);
            counting_gears = 1'b0;
            $display("gears tracking %0d returned %0d returns %0d longest %0d", tracking_cycles,
                     returned_cycles, returns, longest);
            write(4'd8, 8'd0);
            read(4'd8, low);
            read(4'd9, high);
            $display("moncount cycle %0d value %0d", cycle, {high, low});
            read(4'd5, status);
            $display("status cycle %0d value %0d", cycle, status[4:0]);
            if (scenario == "relock") begin
                div_running = 1'b0;
                $display("stop cycle %0d", cycle);
                repeat (20) @(negedge ref_clk);
                div_running = 1'b1;
                wait (lock === 1'b1);
                repeat (100) @(negedge ref_clk);
                read(4'd5, status);
                $display("status cycle %0d value %0d", cycle, status[4:0]);
                write(4'd5, 8'h1f);
                read(4'd5, status);
                $display("status cycle %0d value %0d", cycle, status[4:0]);
                write(4'd0, 8'h87);
                repeat (4) @(negedge ref_clk);
            end
        end

        if (scenario == "snapshot") begin
            // a window ends between the two reads of each pair, in both byte orders; the first
            // window after reset starts before the reference-domain counter and is skipped
            repeat (1100) @(negedge ref_clk);
            for (int pair = 0; pair < 6; pair++) begin
                write(4'd8, 8'd0);
                snapshot = dut.monitor_snapshot;
                if (pair[0]) read(4'd9, high);
                else read(4'd8, low);
                @(dut.monitor.acknowledge);
                repeat (2) @(negedge ref_clk);
                if (pair[0]) read(4'd8, low);
                else read(4'd9, high);
                $display("pair %0d order %0d snapshot %0d read %0d latest %0d", pair, pair[0], snapshot,
                         {high, low}, dut.monitor_count);
            end
        end

        if (scenario == "no_relock") begin
            // auto_relock cleared once the reset synchroniser lets go; enable stays set, so no
            // calibration starts
            repeat (4) @(negedge ref_clk);
            write(4'd0, 8'h81);
            wait (lock === 1'b1);
            repeat (200) @(negedge ref_clk);
            div_running = 1'b0;
            $display("stop cycle %0d", cycle);
            repeat (20) @(negedge ref_clk);
            div_running = 1'b1;
            repeat (3000) @(negedge ref_clk);
            read(4'd5, status);
            $display("status cycle %0d value %0d", cycle, status[4:0]);
        end

        if (scenario == "drift") begin
            // the ring speeds up by 1.5 % over 3,000 cycles, which moves the code across a rail,
            // from the detector's own lock, a few cycles ahead of the lock pin
            wait (dut.locked === 1'b1);
            for (int step = 1; step <= 3000; step++) begin
                @(negedge ref_clk);
                speed_up = 0.015 * step / 3000.0;
            end
            repeat (1000) @(negedge ref_clk);
            read(4'd5, status);
            $display("status cycle %0d value %0d", cycle, status[4:0]);
            $display("final cycle %0d band %0d fine %0d hops %0d", cycle, band, fine, dut.filter.hops);
        end

        if (scenario == "search_write") begin
            while (cycle < write_cycle) @(negedge ref_clk);
            write(4'd0, 8'(write_value));
            read(4'd0, control);
            $display("ctrl cycle %0d value %0d", cycle, control);
            repeat (hold_cycles) @(negedge ref_clk);
            read(4'd5, status);
            $display("status cycle %0d value %0d", cycle, status[4:0]);
        end

        if (scenario == "hold") begin
            repeat (hold_cycles) @(negedge ref_clk);
            read(4'd5, status);
            $display("status cycle %0d value %0d", cycle, status[4:0]);
        end

        if (scenario == "lost_reference") begin
            repeat (200) @(negedge ref_clk);
            read(4'd5, status);
            $display("status cycle %0d value %0d", cycle, status[4:0]);
            ref_running = 1'b0;
            #300000;
            ref_running = 1'b1;
            repeat (10) @(negedge ref_clk);
            read(4'd5, status);
            $display("status cycle %0d value %0d", cycle, status[4:0]);
            write(4'd5, 8'h10);
            read(4'd5, status);
            $display("status cycle %0d value %0d", cycle, status[4:0]);
        end

        $display("done");
        $finish;
    end

    initial begin
        #80000000;
        $display("timeout");
        $finish;
    end
endmodule
