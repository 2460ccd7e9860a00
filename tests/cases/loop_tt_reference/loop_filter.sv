// copy of rtl/loop_filter.sv before the band search, lock detector and monitor, kept as the reference of test_rtl_loop_tt
module loop_filter #(
    parameter int GEAR_CYCLES = 128,
    parameter int HOP_RUN = 64,
    parameter int HOP_LIMIT = 4,
    parameter int KP_FIRST = 16,
    parameter int KI_FIRST = 2048,
    parameter int ACQUIRE_GEARS = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       run,
    input  logic       decision,
    input  logic [2:0] start_gear,
    input  logic [5:0] preset_band,
    input  logic [7:0] preset_fine,
    input  logic [3:0] track_shift,
    output logic [5:0] band,
    output logic [7:0] fine,
    output logic [2:0] gear,
    output logic       cal_fail
);

    localparam int FRACTION = 10;
    localparam int WIDTH = 8 + FRACTION;
    localparam logic [WIDTH-1:0] TOP = {WIDTH{1'b1}};
    localparam logic [WIDTH-1:0] MIDDLE = WIDTH'(128 << FRACTION);
    localparam logic [2:0] TRACK = 3'(ACQUIRE_GEARS);
    localparam int WINDOW = 64;
    localparam int COUNT_BITS = $clog2(GEAR_CYCLES);
    localparam int RUN_BITS = $clog2(HOP_RUN);
    localparam logic [COUNT_BITS-1:0] LAST_CYCLE = COUNT_BITS'(GEAR_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] WINDOW_START = COUNT_BITS'(GEAR_CYCLES - WINDOW);
    localparam logic [RUN_BITS-1:0] LAST_RUN = RUN_BITS'(HOP_RUN - 1);

    // the sampler settles well before the falling edge, so no synchroniser here
    logic late;
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) late <= 1'b0;
        else late <= decision;

    // gains of the present gear
    logic tracking;
    logic [WIDTH-1:0] ki;
    logic [4:0] kp;
    always_comb begin
        if (tracking) begin
            ki = WIDTH'(1 << FRACTION) >> track_shift;
            kp = 5'd0;
        end else begin
            ki = WIDTH'(KI_FIRST) >> gear;
            kp = 5'(KP_FIRST) >> gear;
        end
    end

    logic [WIDTH-1:0] integral;
    logic [FRACTION-1:0] residue;
    logic [COUNT_BITS-1:0] gear_count;
    logic [13:0] code_sum;
    logic [RUN_BITS-1:0] rail_run;
    logic [2:0] hops;

    // integral step, saturating at both rails
    logic [WIDTH-1:0] stepped;
    always_comb begin
        if (late) stepped = (integral > ki) ? integral - ki : '0;
        else stepped = (TOP - integral > ki) ? integral + ki : TOP;
    end

    // one-sided decisions on a rail ask for a band hop
    logic at_low_rail, at_high_rail, railed, hop_due, hop_down, hop_blocked;
    assign at_low_rail = late && integral[WIDTH-1:FRACTION] == 8'd0;
    assign at_high_rail = !late && integral[WIDTH-1:FRACTION] == 8'hff;
    assign railed = at_low_rail || at_high_rail;
    assign hop_due = !tracking && railed && rail_run == LAST_RUN;
    assign hop_down = at_low_rail;
    assign hop_blocked = hops == 3'(HOP_LIMIT) || (hop_down ? band == 6'd0 : band == 6'h3f);

    // gear change loads the mean code of the last 64 cycles, fraction kept
    logic gear_due;
    logic [13:0] window_sum;
    assign gear_due = !tracking && gear_count == LAST_CYCLE;
    assign window_sum = code_sum + 14'(fine);

    logic [WIDTH-1:0] integral_next;
    always_comb begin
        if (hop_due && !hop_blocked) integral_next = MIDDLE;
        else if (gear_due) integral_next = {window_sum, 4'b0};
        else integral_next = stepped;
    end

    // first-order sigma-delta of the fraction
    logic [FRACTION:0] residue_sum;
    assign residue_sum = {1'b0, residue} + {1'b0, integral_next[FRACTION-1:0]};

    logic signed [10:0] code;
    always_comb begin
        code = 11'(integral_next[WIDTH-1:FRACTION]) + 11'(residue_sum[FRACTION]);
        if (late) code = code - 11'(kp);
        else code = code + 11'(kp);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral <= '0;
            residue <= '0;
            band <= '0;
            fine <= '0;
            gear <= '0;
            tracking <= 1'b0;
            gear_count <= '0;
            code_sum <= '0;
            rail_run <= '0;
            hops <= '0;
            cal_fail <= 1'b0;
        end else if (start) begin
            integral <= {preset_fine, FRACTION'(0)};
            residue <= '0;
            band <= preset_band;
            fine <= preset_fine;
            gear <= (start_gear > TRACK) ? TRACK : start_gear;
            tracking <= start_gear >= TRACK;
            gear_count <= '0;
            code_sum <= '0;
            rail_run <= '0;
            hops <= '0;
            cal_fail <= 1'b0;
        end else if (run) begin
            integral <= integral_next;
            residue <= residue_sum[FRACTION-1:0];
            if (code < 0) fine <= 8'd0;
            else if (code > 255) fine <= 8'hff;
            else fine <= code[7:0];

            // band hop
            if (railed && !tracking) rail_run <= rail_run + 1'b1;
            else rail_run <= '0;
            if (hop_due) begin
                rail_run <= '0;
                if (hop_blocked) begin
                    cal_fail <= 1'b1;
                end else begin
                    hops <= hops + 1'b1;
                    band <= hop_down ? band - 1'b1 : band + 1'b1;
                end
            end

            // gear schedule
            if (hop_due && !hop_blocked) begin
                gear_count <= '0;
            end else if (gear_due) begin
                gear_count <= '0;
                gear <= gear + 1'b1;
                tracking <= gear + 1'b1 == TRACK;
            end else if (!tracking) begin
                gear_count <= gear_count + 1'b1;
            end

            if (gear_count == WINDOW_START) code_sum <= 14'(fine);
            else if (!tracking) code_sum <= window_sum;
        end
    end

endmodule
