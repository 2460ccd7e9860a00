module band_search #(
    parameter int SETTLE_CYCLES = 4,
    parameter int SHORT_WINDOW = 128,
    parameter int LONG_WINDOW = 256,
    parameter int LONG_STEPS = 2,
    parameter int RAIL_MARGIN = 2,
    parameter int EDGE_BITS = 5
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 start,
    input  logic [EDGE_BITS-1:0] edges,
    output logic [5:0]           band,
    output logic                 busy,
    output logic                 done,
    output logic                 fail
);

    localparam int CYCLE_BITS = $clog2(LONG_WINDOW + SETTLE_CYCLES + 1);
    localparam int TOTAL_BITS = $clog2(LONG_WINDOW) + EDGE_BITS + 1;
    localparam logic [2:0] LAST_STEP = 3'd5;
    localparam logic [2:0] FIRST_LONG_STEP = 3'(6 - LONG_STEPS);

    logic [2:0] step;
    logic [5:0] kept, trial;
    logic counting, no_clock;
    logic [CYCLE_BITS-1:0] cycle, window;
    logic [TOTAL_BITS-1:0] total, total_next, target;

    assign window = step >= FIRST_LONG_STEP ? CYCLE_BITS'(LONG_WINDOW) : CYCLE_BITS'(SHORT_WINDOW);
    assign target = TOTAL_BITS'(window);
    assign total_next = total + TOTAL_BITS'(edges);

    // a count equal to the target keeps the tested band
    logic keep, window_end;
    assign keep = total_next >= target;
    assign window_end = busy && counting && cycle == window - 1'b1;

    // the slowest band still counting fast by more than the fine code can take up
    logic beyond_slowest;
    assign beyond_slowest = trial == 6'h3f && total_next > target + TOTAL_BITS'(RAIL_MARGIN);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step <= '0;
            kept <= '0;
            trial <= '0;
            busy <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            counting <= 1'b0;
            no_clock <= 1'b0;
            cycle <= '0;
            total <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                step <= '0;
                kept <= '0;
                trial <= 6'h20;
                busy <= 1'b1;
                fail <= 1'b0;
                counting <= 1'b0;
                no_clock <= 1'b0;
                cycle <= '0;
                total <= '0;
            end else if (busy && !counting) begin
                if (cycle == CYCLE_BITS'(SETTLE_CYCLES - 1)) begin
                    counting <= 1'b1;
                    cycle <= '0;
                    total <= '0;
                end else begin
                    cycle <= cycle + 1'b1;
                end
            end else if (busy) begin
                total <= total_next;
                cycle <= cycle + 1'b1;
                if (window_end) begin
                    counting <= 1'b0;
                    cycle <= '0;
                    if (keep) kept <= trial;
                    if (step == LAST_STEP) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                        fail <= no_clock || total_next == '0 || (keep && beyond_slowest);
                    end else begin
                        step <= step + 1'b1;
                        trial <= (keep ? trial : kept) | (6'h10 >> step);
                    end
                    if (total_next == '0) no_clock <= 1'b1;
                end
            end
        end
    end

    assign band = busy ? trial : kept;

endmodule
