`timescale 1ps / 1fs

module rtl_freq_monitor_tb;
    logic ref_clk = 1'b0;
    logic div_clk = 1'b0;
    logic rst_n;
    logic armed = 1'b0;
    logic restart = 1'b0;
    logic [10:0] count_word;
    logic alarm_freq, alarm_ref;

    freq_monitor dut (
        .ref_clk(ref_clk),
        .ref_rst_n(rst_n),
        .div_clk(div_clk),
        .div_rst_n(rst_n),
        .armed(armed),
        .restart(restart),
        .count_word(count_word),
        .alarm_freq(alarm_freq),
        .alarm_ref(alarm_ref)
    );

    real ref_period, div_period;
    longint ref_stop, ref_resume, arm_time, restart_time, stop_time;

    initial begin
        if (!$value$plusargs("ref_ps=%f", ref_period)) $fatal(1, "no +ref_ps");
        if (!$value$plusargs("div_ps=%f", div_period)) $fatal(1, "no +div_ps");
        if (!$value$plusargs("stop_ns=%d", stop_time)) $fatal(1, "no +stop_ns");
        if (!$value$plusargs("ref_stop_ns=%d", ref_stop)) ref_stop = 0;
        if (!$value$plusargs("ref_resume_ns=%d", ref_resume)) ref_resume = 0;
        if (!$value$plusargs("arm_ns=%d", arm_time)) arm_time = 0;
        if (!$value$plusargs("restart_ns=%d", restart_time)) restart_time = 0;
    end

    // the reference may stop and start again
    initial begin
        #1;
        forever begin
            #(ref_period / 2.0);
            if (ref_stop == 0 || $realtime < ref_stop * 1000.0 || (ref_resume != 0 && $realtime >= ref_resume * 1000.0))
                ref_clk = ~ref_clk;
            else
                ref_clk = 1'b0;
        end
    end

    initial begin
        #3217;
        forever #(div_period / 2.0) div_clk = ~div_clk;
    end

    initial begin
        rst_n = 1'b0;
        #50000 rst_n = 1'b1;
    end

    // arming comes from the reference domain, as in pll_ctrl
    initial begin
        if (arm_time != 0) begin
            #(arm_time * 1000);
            @(posedge ref_clk);
            armed <= 1'b1;
            restart <= 1'b1;
            $display("arm time %0d", $time / 1000);
        end
    end

    // a later lock restarts the window while armed
    initial begin
        if (restart_time != 0) begin
            #(restart_time * 1000);
            @(posedge ref_clk);
            restart <= ~restart;
            $display("restart time %0d", $time / 1000);
        end
    end

    always @(posedge div_clk)
        if (dut.closing && !dut.restart_here)
            $display("window time %0d count %0d", $time / 1000, dut.running);
    always @(dut.acknowledge)
        if (rst_n) $display("word time %0d count %0d", $time / 1000, dut.finished);
    always @(alarm_freq)
        if (rst_n) $display("alarm_freq time %0d value %0d", $time / 1000, alarm_freq);
    always @(alarm_ref)
        if (rst_n) $display("alarm_ref time %0d value %0d", $time / 1000, alarm_ref);

    initial begin
        #1;
        #(stop_time * 1000);
        $display("done");
        $finish;
    end
endmodule
