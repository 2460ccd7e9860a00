module lock_detect #(
    parameter int LOCK_CYCLES = 64,
    parameter int BALANCE = 8,
    parameter int SHORT_RUN = 16,
    parameter int LONG_RUN = 256,
    parameter int HOLD_OFF = 256,
    parameter int COUNT_CYCLES = 1024,
    parameter int COUNT_TOLERANCE = 2,
    parameter int CLOCK_TIMEOUT = 8,
    parameter int EDGE_BITS = 5
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 start,
    input  logic                 run,
    input  logic                 late,
    input  logic                 tracking,
    input  logic                 returned,
    input  logic [2:0]           gear,
    input  logic [5:0]           band,
    input  logic [7:0]           fine,
    input  logic [EDGE_BITS-1:0] edges,
    output logic                 lock,
    output logic                 lost,
    output logic                 equal_run
);

    localparam int RUN_BITS = $clog2(LONG_RUN + 1);
    localparam int HOLD_BITS = $clog2(HOLD_OFF + 1);
    localparam int WINDOW_BITS = $clog2(LOCK_CYCLES);
    localparam int COUNT_BITS = $clog2(COUNT_CYCLES);
    localparam int TOTAL_BITS = COUNT_BITS + EDGE_BITS + 1;
    localparam int TIMEOUT_BITS = $clog2(CLOCK_TIMEOUT + 1);
    localparam logic [RUN_BITS-1:0] RUN_TOP = RUN_BITS'(LONG_RUN);
    localparam logic [TOTAL_BITS-1:0] COUNT_LOW = TOTAL_BITS'(COUNT_CYCLES - COUNT_TOLERANCE);
    localparam logic [TOTAL_BITS-1:0] COUNT_HIGH = TOTAL_BITS'(COUNT_CYCLES + COUNT_TOLERANCE);
    localparam logic [WINDOW_BITS:0] HIGHS_LOW = (WINDOW_BITS + 1)'(LOCK_CYCLES / 2 - BALANCE);
    localparam logic [WINDOW_BITS:0] HIGHS_HIGH = (WINDOW_BITS + 1)'(LOCK_CYCLES / 2 + BALANCE);

    // runs of equal decisions, this cycle's decision included
    // late settles only after the falling edge, so the run is found for either decision and
    // late picks one last
    logic last_late, have_last;
    logic [RUN_BITS-1:0] run_length, run_now;
    logic [RUN_BITS-1:0] run_option [2];
    logic [1:0] equal_option;
    for (genvar late_value = 0; late_value < 2; late_value++) begin : if_late
        always_comb begin
            if (!have_last || 1'(late_value) != last_late) run_option[late_value] = RUN_BITS'(1);
            else if (run_length == RUN_TOP) run_option[late_value] = RUN_TOP;
            else run_option[late_value] = run_length + 1'b1;
        end
        assign equal_option[late_value] = run && run_option[late_value] >= RUN_BITS'(SHORT_RUN);
    end
    assign run_now = run_option[late];
    assign equal_run = equal_option[late];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            last_late <= 1'b0;
            have_last <= 1'b0;
            run_length <= '0;
        end else if (start || !run) begin
            have_last <= 1'b0;
            run_length <= '0;
        end else begin
            last_late <= late;
            have_last <= 1'b1;
            run_length <= run_now;
        end

    // the long-run limit rests for a while after every gear change
    logic [2:0] gear_last;
    logic [HOLD_BITS-1:0] hold;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            gear_last <= '0;
            hold <= '0;
        end else begin
            gear_last <= gear;
            if (start || gear != gear_last) hold <= HOLD_BITS'(HOLD_OFF);
            else if (hold != '0) hold <= hold - 1'b1;
        end

    // lock after a window of balanced decisions once acquisition is over
    logic [WINDOW_BITS-1:0] window;
    logic [WINDOW_BITS:0] highs, highs_next;
    logic fine_railed, qualified, window_full, balanced;
    assign fine_railed = fine == 8'd0 || fine == 8'hff;
    assign qualified = run && (tracking || returned) && !fine_railed && run_now <= RUN_BITS'(SHORT_RUN);
    assign highs_next = highs + (WINDOW_BITS + 1)'(late);
    assign window_full = window == WINDOW_BITS'(LOCK_CYCLES - 1);
    assign balanced = highs_next >= HIGHS_LOW && highs_next <= HIGHS_HIGH;

    // divided edges while locked
    logic [COUNT_BITS-1:0] count_cycle;
    logic [TOTAL_BITS-1:0] total, total_next;
    logic [TIMEOUT_BITS-1:0] quiet;
    assign total_next = total + TOTAL_BITS'(edges);

    logic count_off, stuck, long_run, no_clock;
    assign count_off = count_cycle == COUNT_BITS'(COUNT_CYCLES - 1)
                       && (total_next <= COUNT_LOW || total_next >= COUNT_HIGH);
    assign stuck = fine_railed && (band == 6'd0 || band == 6'h3f);
    assign long_run = returned && hold == '0 && run_now >= RUN_BITS'(LONG_RUN);
    assign no_clock = edges == '0 && quiet == TIMEOUT_BITS'(CLOCK_TIMEOUT - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock <= 1'b0;
            lost <= 1'b0;
            window <= '0;
            highs <= '0;
            count_cycle <= '0;
            total <= '0;
            quiet <= '0;
        end else begin
            lost <= 1'b0;
            if (start || !run) begin
                lock <= 1'b0;
                window <= '0;
                highs <= '0;
            end else if (!lock) begin
                if (!qualified) begin
                    window <= '0;
                    highs <= '0;
                end else if (window_full) begin
                    window <= '0;
                    highs <= '0;
                    lock <= balanced;
                end else begin
                    window <= window + 1'b1;
                    highs <= highs_next;
                end
                count_cycle <= '0;
                total <= '0;
                quiet <= '0;
            end else begin
                count_cycle <= count_cycle + 1'b1;
                total <= count_cycle == COUNT_BITS'(COUNT_CYCLES - 1) ? '0 : total_next;
                quiet <= edges == '0 ? quiet + 1'b1 : '0;
                if (count_off || stuck || long_run || no_clock) begin
                    lock <= 1'b0;
                    lost <= 1'b1;
                end
            end
        end
    end

endmodule
