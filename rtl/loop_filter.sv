module loop_filter #(
    parameter int GEAR_CYCLES = 128,
    parameter int HOP_LIMIT = 4,
    parameter int KP_FIRST = 16,
    parameter int KI_FIRST = 2048,
    parameter int ACQUIRE_GEARS = 4,
    parameter int QUIET_CYCLES = 64,
    parameter int RAIL_GUARD = 16,
    parameter int HOP_SPAN = 171,
    parameter int HOP_GEAR = 1,
    parameter int SLIP_STEP = 16,
    parameter int SLIP_HOLD = 16,
    parameter int RAIL_CYCLES = 256,
    parameter int EDGE_BITS = 5
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       run,
    input  logic       decision,
    input  logic [EDGE_BITS-1:0] edges,
    input  logic [2:0] start_gear,
    input  logic [5:0] preset_band,
    input  logic [7:0] preset_fine,
    input  logic [3:0] track_shift,
    input  logic       equal_run,
    output logic [5:0] band,
    output logic [7:0] fine,
    output logic [2:0] gear,
    output logic       tracking,
    output logic       returned,
    output logic       late,
    output logic       cal_fail
);

    localparam int FRACTION = 10;
    localparam int WIDTH = 8 + FRACTION;
    localparam logic [WIDTH-1:0] TOP = {WIDTH{1'b1}};
    localparam logic [WIDTH-1:0] MIDDLE = WIDTH'(128 << FRACTION);
    localparam logic [2:0] TRACK = 3'(ACQUIRE_GEARS);
    localparam int WINDOW = 64;
    localparam int COUNT_BITS = $clog2(GEAR_CYCLES);
    localparam logic [COUNT_BITS-1:0] LAST_CYCLE = COUNT_BITS'(GEAR_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] WINDOW_START = COUNT_BITS'(GEAR_CYCLES - WINDOW);
    localparam int QUIET_BITS = $clog2(QUIET_CYCLES);
    localparam logic [QUIET_BITS-1:0] LAST_QUIET = QUIET_BITS'(QUIET_CYCLES - 1);
    localparam logic [WIDTH-1:0] HOP_STEP = WIDTH'(HOP_SPAN << FRACTION);
    localparam logic [WIDTH-1:0] SLIP_KICK = WIDTH'(SLIP_STEP << FRACTION);
    localparam int DRIFT_BITS = EDGE_BITS + 2;
    localparam int SLIP_HOLD_BITS = $clog2(SLIP_HOLD + 1);
    localparam logic signed [DRIFT_BITS-1:0] DRIFT_ONE = 1;
    localparam logic signed [DRIFT_BITS-1:0] SLIP_AHEAD = 2;
    localparam logic signed [DRIFT_BITS-1:0] SLIP_BEHIND = -2;
    localparam int RAIL_BITS = $clog2(RAIL_CYCLES);
    localparam logic [RAIL_BITS-1:0] RAIL_LAST = RAIL_BITS'(RAIL_CYCLES - 1);

    // saturating at both rails
    function automatic logic [WIDTH-1:0] step(input logic [WIDTH-1:0] value,
                                              input logic [WIDTH-1:0] size, input logic down);
        if (down) return (value > size) ? value - size : '0;
        return (TOP - value > size) ? value + size : TOP;
    endfunction

    // the sampler settles well before the falling edge, so no synchroniser here
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) late <= 1'b0;
        else late <= decision;

    // gains of the present gear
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
    logic [2:0] hops;

    logic acquiring;
    assign acquiring = !tracking && !returned;

    // cycle slips in acquisition
    // Beyond the bang-bang capture range the decisions stay balanced and the integral stalls, so
    // divided edges are counted against reference cycles. A drift of two edges is a true slip,
    // since an edge on the sampling instant moves the count by one at most. A slip kicks the
    // integral toward the target and restarts the gears, and a slip on a rail hops the band.
    // A divided clock that stops, or that a bench holds low, is no slip: the drift rests after
    // four cycles without an edge.
    logic signed [DRIFT_BITS-1:0] drift, drift_next, edges_signed;
    logic [SLIP_HOLD_BITS-1:0] slip_hold;
    logic [2:0] idle;
    logic alive, slip_fast, slip_slow, slip;
    assign alive = idle < 3'd4;
    assign edges_signed = signed'(DRIFT_BITS'(edges));
    assign drift_next = drift + edges_signed - DRIFT_ONE;
    assign slip_fast = acquiring && alive && slip_hold == '0 && drift_next >= SLIP_AHEAD;
    assign slip_slow = acquiring && alive && slip_hold == '0 && drift_next <= SLIP_BEHIND;
    assign slip = slip_fast || slip_slow;

    // a slip with the code on its rail asks for a band hop

    // Runs of one-sided decisions on a rail are no sign of a code out of reach: with the phase
    // near half a period they last well over 64 cycles while the ring already runs the other
    // way, and such hops went back and forth between two bands.
    logic slip_hop, rail_hop, hop_due, hop_down, hop_blocked;
    // the bang-bang steps pull the code off its rail between slips, so the rail is remembered
    logic low_seen, high_seen, touched_low, touched_high, at_low, at_high;
    assign at_low = integral[WIDTH-1:FRACTION] == 8'd0;
    assign at_high = integral[WIDTH-1:FRACTION] == 8'hff;
    assign touched_low = low_seen || at_low;
    assign touched_high = high_seen || at_high;
    assign slip_hop = (slip_slow && touched_low) || (slip_fast && touched_high);

    // A residual of under 0.1 % beyond the rail takes thousands of cycles to slip two edges, so
    // an integral held on its rail for RAIL_CYCLES also hops, and lands one band's worth of fine
    // codes off the rail as a tracking hop does. From half a period, a target more than 23 codes
    // inside the rail at 85 ppm a code brings the phase back within 256 cycles.
    logic [RAIL_BITS-1:0] rail_count;
    assign rail_hop = acquiring && !slip && (at_low || at_high) && rail_count == RAIL_LAST;
    assign hop_due = acquiring && (slip_hop || rail_hop);
    assign hop_down = rail_hop ? at_low : slip_slow;
    assign hop_blocked = hops == 3'(HOP_LIMIT) || (hop_down ? band == 6'd0 : band == 6'h3f);

    // gear change loads the mean code of the last 64 cycles, fraction kept
    // A run of 16 equal decisions in that window means the phase is not captured yet, and the
    // window repeats in the same gear; stepping down there left a swing of several ns.
    logic gear_due, gear_step, settled, settled_now, window_ready;
    logic [13:0] window_sum;
    assign gear_due = acquiring && !slip && gear_count == LAST_CYCLE;
    assign window_ready = gear_count == WINDOW_START || settled;
    assign settled_now = window_ready && !equal_run;
    assign gear_step = gear_due && settled_now;
    assign window_sum = code_sum + 14'(fine);

    // after acquisition a code near a rail hops one band and moves the code by one band's worth
    // of fine steps, so the frequency barely moves and lock is kept
    logic near_low, near_high, track_hop;
    assign near_low = fine < 8'(RAIL_GUARD) && band != 6'd0;
    assign near_high = fine > 8'(255 - RAIL_GUARD) && band != 6'h3f;
    assign track_hop = !acquiring && (near_low || near_high);

    // a run of equal decisions in tracking returns to the last acquisition gear, which hands
    // back after a quiet spell with the mean code loaded as at any gear change
    logic [QUIET_BITS-1:0] quiet_count;
    logic back_to_track, quiet_done, mean_due;
    assign quiet_done = returned && quiet_count == LAST_QUIET && !track_hop;
    assign back_to_track = quiet_done && !equal_run;
    assign mean_due = (gear_due && window_ready) || quiet_done;

    // next integral, residue and fine code for each value of late and equal_run
    // Both settle only after the falling edge, so they pick one of the four results right at
    // the registers and stay out of the arithmetic.
    logic [WIDTH-1:0] integral_option [2][2];
    logic [FRACTION-1:0] residue_option [2][2];
    logic [7:0] fine_option [2][2];
    for (genvar late_value = 0; late_value < 2; late_value++) begin : if_late
        // integral step, a slip's kick in place of the gain
        // The hop starts from the bang-bang step alone, because a track hop never meets a slip,
        // and so the slip stays out of the hop's arithmetic.
        logic [WIDTH-1:0] paced, stepped, hopped;
        assign paced = step(integral, ki, late_value == 1);
        assign stepped = slip ? step(integral, SLIP_KICK, slip_slow) : paced;
        assign hopped = step(paced, HOP_STEP, !near_low);

        for (genvar run_value = 0; run_value < 2; run_value++) begin : if_equal_run
            logic [WIDTH-1:0] integral_next;
            always_comb begin
                if (rail_hop && !hop_blocked) integral_next = at_low ? HOP_STEP : TOP - HOP_STEP;
                else if (hop_due && !hop_blocked) integral_next = MIDDLE;
                else if (mean_due && run_value == 0) integral_next = {window_sum, 4'b0};
                else if (track_hop) integral_next = hopped;
                else integral_next = stepped;
            end

            // first-order sigma-delta of the fraction
            logic [FRACTION:0] residue_sum;
            assign residue_sum = {1'b0, residue} + {1'b0, integral_next[FRACTION-1:0]};

            logic signed [10:0] code;
            always_comb begin
                code = 11'(integral_next[WIDTH-1:FRACTION]) + 11'(residue_sum[FRACTION]);
                if (late_value == 1) code = code - 11'(kp);
                else code = code + 11'(kp);
            end

            assign integral_option[late_value][run_value] = integral_next;
            assign residue_option[late_value][run_value] = residue_sum[FRACTION-1:0];
            assign fine_option[late_value][run_value] = code < 0 ? 8'd0 : code > 255 ? 8'hff : code[7:0];
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral <= '0;
            residue <= '0;
            band <= '0;
            fine <= '0;
            gear <= '0;
            tracking <= 1'b0;
            returned <= 1'b0;
            quiet_count <= '0;
            gear_count <= '0;
            code_sum <= '0;
            hops <= '0;
            cal_fail <= 1'b0;
            drift <= '0;
            slip_hold <= '0;
            idle <= '0;
            low_seen <= 1'b0;
            high_seen <= 1'b0;
            rail_count <= '0;
            settled <= 1'b0;
        end else if (start) begin
            integral <= {preset_fine, FRACTION'(0)};
            residue <= '0;
            band <= preset_band;
            fine <= preset_fine;
            gear <= (start_gear > TRACK) ? TRACK : start_gear;
            tracking <= start_gear >= TRACK;
            returned <= 1'b0;
            quiet_count <= '0;
            gear_count <= '0;
            code_sum <= '0;
            hops <= '0;
            cal_fail <= 1'b0;
            drift <= '0;
            slip_hold <= SLIP_HOLD_BITS'(SLIP_HOLD);
            idle <= '0;
            low_seen <= 1'b0;
            high_seen <= 1'b0;
            rail_count <= '0;
            settled <= 1'b0;
        end else if (run) begin
            integral <= integral_option[late][equal_run];
            residue <= residue_option[late][equal_run];
            fine <= fine_option[late][equal_run];

            // band hop
            if (hop_due) begin
                if (hop_blocked) begin
                    cal_fail <= 1'b1;
                end else begin
                    hops <= hops + 1'b1;
                    band <= hop_down ? band - 1'b1 : band + 1'b1;
                end
            end

            if (track_hop) band <= near_low ? band - 1'b1 : band + 1'b1;

            // slips restart the drift, and the ring and the edge count settle after a hop
            if (edges != '0) idle <= '0;
            else if (alive) idle <= idle + 1'b1;
            if (slip || hop_due || !acquiring) begin
                low_seen <= 1'b0;
                high_seen <= 1'b0;
            end else begin
                low_seen <= touched_low;
                high_seen <= touched_high;
            end
            if (!acquiring || slip || hop_due || !(at_low || at_high)) rail_count <= '0;
            else if (rail_count != RAIL_LAST) rail_count <= rail_count + 1'b1;
            if (hop_due && !hop_blocked) begin
                drift <= '0;
                slip_hold <= SLIP_HOLD_BITS'(SLIP_HOLD);
            end else if (slip || !acquiring || !alive || slip_hold != '0) begin
                drift <= '0;
                if (slip_hold != '0) slip_hold <= slip_hold - 1'b1;
            end else begin
                drift <= drift_next;
            end

            // gear schedule, restarted by a hop or a slip
            settled <= settled_now;
            if ((hop_due && !hop_blocked) || slip) begin
                gear_count <= '0;
                gear <= '0;
            end else if (gear_due && !gear_step) begin
                gear_count <= WINDOW_START;
            end else if (gear_due) begin
                gear_count <= '0;
                gear <= gear + 1'b1;
                tracking <= gear + 1'b1 == TRACK;
            end else if (acquiring) begin
                gear_count <= gear_count + 1'b1;
            end

            // return to the last acquisition gear and back
            if (tracking && equal_run) begin
                tracking <= 1'b0;
                returned <= 1'b1;
                gear <= TRACK - 1'b1;
                quiet_count <= '0;
            end else if (back_to_track) begin
                tracking <= 1'b1;
                returned <= 1'b0;
                gear <= TRACK;
            end else if (returned) begin
                quiet_count <= (equal_run || track_hop) ? '0 : quiet_count + 1'b1;
            end

            // The fine codes of one band differ from HOP_SPAN by up to a fifth between bands and
            // corners, which leaves up to 0.5 % that the tracking gears can't capture, so a
            // tracking hop goes back to acquisition. Lock is kept and the hop is not counted.
            if (track_hop) begin
                tracking <= 1'b0;
                returned <= 1'b0;
                gear <= 3'(HOP_GEAR);
                gear_count <= '0;
            end

            if (!acquiring) code_sum <= (returned && !equal_run && !track_hop) ? window_sum : '0;
            else if (gear_count == WINDOW_START) code_sum <= 14'(fine);
            else code_sum <= window_sum;
        end
    end

endmodule
