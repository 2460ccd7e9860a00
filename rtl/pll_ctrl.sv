module pll_ctrl #(
    parameter int RESET_CTRL = 'h85,
    parameter int RESET_RATIO = 0,
    parameter int RESET_PRESET_BAND = 32,
    parameter int RESET_PRESET_FINE = 128,
    parameter int RESET_GAIN = 'h09,
    parameter int BIAS_WAIT = 100,
    parameter int GEAR_CYCLES = 128,
    parameter int LOCK_TIMEOUT = 4096,
    parameter int SEARCH_FINE = 24
) (
    input  logic       ref_clk,
    input  logic       div_clk,
    input  logic       decision,
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic       lock,
    output logic       alarm_freq,
    output logic       alarm_ref,
    output logic [5:0] band,
    output logic [7:0] fine,
    output logic [3:0] prop_seg,
    output logic [3:0] p,
    output logic       bias_en
);

    localparam logic [3:0] ADDR_CTRL = 4'd0;
    localparam logic [3:0] ADDR_RATIO = 4'd1;
    localparam logic [3:0] ADDR_PRESET_BAND = 4'd2;
    localparam logic [3:0] ADDR_PRESET_FINE = 4'd3;
    localparam logic [3:0] ADDR_GAIN = 4'd4;
    localparam logic [3:0] ADDR_STATUS = 4'd5;
    localparam logic [3:0] ADDR_BAND = 4'd6;
    localparam logic [3:0] ADDR_FINE = 4'd7;
    localparam logic [3:0] ADDR_MONCOUNT_LOW = 4'd8;
    localparam logic [3:0] ADDR_MONCOUNT_HIGH = 4'd9;

    // reset values, given as integers so that a build can set them with -G
    localparam logic [7:0] CTRL_INIT = 8'(RESET_CTRL);
    localparam logic [3:0] RATIO_INIT = 4'(RESET_RATIO);
    localparam logic [5:0] PRESET_BAND_INIT = 6'(RESET_PRESET_BAND);
    localparam logic [7:0] PRESET_FINE_INIT = 8'(RESET_PRESET_FINE);
    localparam logic [7:0] GAIN_INIT = 8'(RESET_GAIN);

    // reset synchroniser
    logic [1:0] reset_sync;
    logic reset_n;
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    assign reset_n = reset_sync[1];

    logic [1:0] div_reset_sync;
    logic div_reset_n;
    always_ff @(posedge div_clk or negedge rst_n)
        if (!rst_n) div_reset_sync <= 2'b00;
        else div_reset_sync <= {div_reset_sync[0], 1'b1};
    assign div_reset_n = div_reset_sync[1];

    // registers
    logic enable, auto_relock, manual, search;
    logic [2:0] start_gear;
    logic [3:0] ratio;
    logic [5:0] preset_band;
    logic [7:0] preset_fine;
    logic [3:0] track_shift;
    logic [3:0] prop_override;
    logic cal_request;
    logic [4:1] status;

    logic write_ctrl, write_ratio, write_status;
    assign write_ctrl = reg_we && reg_addr == ADDR_CTRL;
    assign write_ratio = reg_we && reg_addr == ADDR_RATIO;
    assign write_status = reg_we && reg_addr == ADDR_STATUS;

    logic register_cal;
    assign register_cal = (write_ctrl && (reg_wdata[1] || (reg_wdata[0] && !enable))) || write_ratio;

    logic sequence_start;
    logic cal_fail;
    logic lost;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            enable <= CTRL_INIT[0];
            auto_relock <= CTRL_INIT[2];
            manual <= CTRL_INIT[3];
            start_gear <= CTRL_INIT[6:4];
            search <= CTRL_INIT[7];
            ratio <= RATIO_INIT;
            preset_band <= PRESET_BAND_INIT;
            preset_fine <= PRESET_FINE_INIT;
            track_shift <= GAIN_INIT[3:0];
            prop_override <= GAIN_INIT[7:4];
            cal_request <= 1'b1;
        end else begin
            if (write_ctrl) begin
                enable <= reg_wdata[0];
                auto_relock <= reg_wdata[2];
                manual <= reg_wdata[3];
                start_gear <= reg_wdata[6:4];
                search <= reg_wdata[7];
            end
            if (write_ratio) ratio <= reg_wdata[3:0];
            if (reg_we && reg_addr == ADDR_PRESET_BAND) preset_band <= reg_wdata[5:0];
            if (reg_we && reg_addr == ADDR_PRESET_FINE) preset_fine <= reg_wdata;
            if (reg_we && reg_addr == ADDR_GAIN) begin
                track_shift <= reg_wdata[3:0];
                prop_override <= reg_wdata[7:4];
            end

            // a calibration follows start_cal, a new ratio, enable going high or a loss of lock
            if (register_cal || (lost && auto_relock))
                cal_request <= 1'b1;
            else if (sequence_start)
                cal_request <= 1'b0;
        end
    end

    // sticky status, write 1 to clear
    logic alarm_freq_seen, alarm_ref_seen;
    logic [4:1] status_set;
    assign status_set = {alarm_ref_seen, alarm_freq_seen, cal_fail, lost};
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) status <= '0;
        else status <= (status & ~(write_status ? reg_wdata[4:1] : 4'd0)) | status_set;

    // bias settling
    localparam int BIAS_BITS = BIAS_WAIT > 0 ? $clog2(BIAS_WAIT + 1) : 1;
    localparam logic [BIAS_BITS-1:0] BIAS_DONE = BIAS_BITS'(BIAS_WAIT);
    logic [BIAS_BITS-1:0] bias_count;
    logic bias_ready;
    assign bias_ready = bias_count == BIAS_DONE;
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) bias_count <= '0;
        else if (!enable) bias_count <= '0;
        else if (!bias_ready) bias_count <= bias_count + 1'b1;

    // start-up sequence
    typedef enum logic [1:0] {IDLE, SEARCH, LOOP} state_t;
    state_t state;
    logic search_done;
    logic [5:0] search_band;

    logic ready, loop_start;
    assign ready = enable && !manual && bias_ready && cal_request;
    assign sequence_start = state == IDLE && ready;
    assign loop_start = (sequence_start && !search) || (state == SEARCH && search_done && !cal_request);

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) state <= IDLE;
        else if (!enable || manual) state <= IDLE;
        else case (state)
            IDLE:
                if (ready && search) state <= SEARCH;
                else if (ready) state <= LOOP;
            SEARCH:
                if (cal_request) state <= IDLE;
                else if (search_done) state <= LOOP;
            LOOP: if (cal_request) state <= IDLE;
            default: state <= IDLE;
        endcase
    end

    // divided edges in the reference domain
    logic [4:0] div_edges;
    edge_counter #(.WIDTH(5)) divided_edges (
        .source_clk(div_clk),
        .source_rst_n(div_reset_n),
        .clk(ref_clk),
        .rst_n(reset_n),
        .edges(div_edges)
    );

    // band search
    logic search_busy, search_fail, search_failed;
    // band 63 at the search's fine code may count up to 3 over 256 and still be reached, since
    // 1.2 bands of span from fine 24 lower f by 1.2 % at 1.1 % a band
    band_search #(.RAIL_MARGIN(3)) search_unit (
        .clk(ref_clk),
        .rst_n(reset_n),
        .start(sequence_start && search),
        .edges(div_edges),
        .band(search_band),
        .busy(search_busy),
        .done(search_done),
        .fail(search_fail)
    );

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) search_failed <= 1'b0;
        else if (sequence_start) search_failed <= 1'b0;
        else if (state == SEARCH && search_done && search_fail) search_failed <= 1'b1;

    // The search compares bands at a low fine code, and the loop starts there, so the residual
    // of up to one band that the search leaves lies within the fine span's reach, down to 1.2
    // bands of span. At fine 128 only 0.6 band was left above the start.
    localparam logic [7:0] START_FINE = 8'(SEARCH_FINE);

    // loop filter
    logic [5:0] loop_band;
    logic [7:0] loop_fine;
    logic [2:0] gear;
    logic loop_run, tracking, returned, late, equal_run, filter_cal_fail;
    assign loop_run = state == LOOP && !cal_request;

    loop_filter #(.GEAR_CYCLES(GEAR_CYCLES)) filter (
        .clk(ref_clk),
        .rst_n(reset_n),
        .start(loop_start),
        .run(loop_run),
        .decision(decision),
        .edges(div_edges),
        .start_gear(start_gear),
        .preset_band(state == SEARCH ? search_band : preset_band),
        .preset_fine(state == SEARCH ? START_FINE : preset_fine),
        .track_shift(track_shift),
        .equal_run(equal_run),
        .band(loop_band),
        .fine(loop_fine),
        .gear(gear),
        .tracking(tracking),
        .returned(returned),
        .late(late),
        .cal_fail(filter_cal_fail)
    );
    assign cal_fail = filter_cal_fail || search_failed;

    // lock detector
    logic locked;
    lock_detect detector (
        .clk(ref_clk),
        .rst_n(reset_n),
        .start(loop_start),
        .run(loop_run),
        .late(late),
        .tracking(tracking),
        .returned(returned),
        .gear(gear),
        .band(loop_band),
        .fine(loop_fine),
        .edges(div_edges),
        .lock(locked),
        .lost(lost),
        .equal_run(equal_run)
    );

    // codes to the oscillator
    logic loop_active;
    assign loop_active = state == LOOP;
    always_comb begin
        if (loop_active) band = loop_band;
        else if (state == SEARCH && (search_busy || search_done)) band = search_band;
        else band = preset_band;
    end
    always_comb begin
        if (loop_active) fine = loop_fine;
        else if (state == SEARCH) fine = START_FINE;
        else fine = preset_fine;
    end
    assign p = ratio;
    assign bias_en = enable;

    // proportional segments, from the table unless overridden
    logic [3:0] table_code;
    prop_table segment_table (
        .ratio(ratio),
        .band_group(band[5:2]),
        .code(table_code)
    );
    assign prop_seg = prop_override != 4'd0 ? prop_override : table_code;

    // the alarm is armed at the first lock, at a failed calibration or when lock is late, and
    // only a calibration from the register port disarms it, so a relock never hides an alarm
    localparam int TIMER_BITS = $clog2(LOCK_TIMEOUT + 1);
    logic [TIMER_BITS-1:0] cal_timer;
    logic timing, lock_last, cal_fail_last, lock_late, lock_rise, arm_event, armed, restart;
    assign lock_late = timing && cal_timer == TIMER_BITS'(LOCK_TIMEOUT - 1);
    assign lock_rise = locked && !lock_last;
    assign arm_event = lock_rise || (cal_fail && !cal_fail_last) || lock_late;

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            cal_timer <= '0;
            timing <= 1'b0;
            lock_last <= 1'b0;
            cal_fail_last <= 1'b0;
            armed <= 1'b0;
            restart <= 1'b0;
        end else begin
            lock_last <= locked;
            cal_fail_last <= cal_fail;
            if (sequence_start) begin
                cal_timer <= '0;
                timing <= 1'b1;
            end else if (locked || lock_late || !enable || manual) begin
                timing <= 1'b0;
            end else if (timing) begin
                cal_timer <= cal_timer + 1'b1;
            end
            if (register_cal) armed <= 1'b0;
            else if (arm_event) armed <= 1'b1;

            // every lock restarts the window and clears a stale alarm_freq
            if (lock_rise || (arm_event && !armed && !register_cal)) restart <= !restart;
        end

    // lock shows once the monitor has restarted its window for it
    logic restart_done, lock_shown;
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) lock_shown <= 1'b0;
        else lock_shown <= locked && !lock_rise && restart_done == restart;
    assign lock = locked && lock_shown;

    // frequency monitor
    logic [10:0] monitor_count, monitor_snapshot;
    freq_monitor monitor (
        .ref_clk(ref_clk),
        .ref_rst_n(reset_n),
        .div_clk(div_clk),
        .div_rst_n(div_reset_n),
        .armed(armed),
        .restart(restart),
        .restart_done(restart_done),
        .count_word(monitor_count),
        .alarm_freq(alarm_freq),
        .alarm_ref(alarm_ref)
    );

    logic [1:0] alarm_freq_sync, alarm_ref_sync;
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            alarm_freq_sync <= '0;
            alarm_ref_sync <= '0;
        end else begin
            alarm_freq_sync <= {alarm_freq_sync[0], alarm_freq};
            alarm_ref_sync <= {alarm_ref_sync[0], alarm_ref};
        end
    assign alarm_freq_seen = alarm_freq_sync[1];
    assign alarm_ref_seen = alarm_ref_sync[1];

    // a write to register 8 takes the last finished count, so both bytes come from one window
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) monitor_snapshot <= '0;
        else if (reg_we && reg_addr == ADDR_MONCOUNT_LOW) monitor_snapshot <= monitor_count;

    // register read
    always_comb begin
        case (reg_addr)
            ADDR_CTRL: reg_rdata = {search, start_gear, manual, auto_relock, 1'b0, enable};
            ADDR_RATIO: reg_rdata = {4'd0, ratio};
            ADDR_PRESET_BAND: reg_rdata = {2'd0, preset_band};
            ADDR_PRESET_FINE: reg_rdata = preset_fine;
            ADDR_GAIN: reg_rdata = {prop_override, track_shift};
            ADDR_STATUS: reg_rdata = {gear, status, lock};
            ADDR_BAND: reg_rdata = {2'd0, band};
            ADDR_FINE: reg_rdata = fine;
            ADDR_MONCOUNT_LOW: reg_rdata = monitor_snapshot[7:0];
            ADDR_MONCOUNT_HIGH: reg_rdata = {5'd0, monitor_snapshot[10:8]};
            default: reg_rdata = 8'd0;
        endcase
    end

endmodule
