// copy of rtl/pll_ctrl.sv before the band search, lock detector and monitor, kept as the reference of test_rtl_loop_tt
module pll_ctrl #(
    parameter int RESET_CTRL = 'h85,
    parameter int RESET_RATIO = 0,
    parameter int RESET_PRESET_BAND = 32,
    parameter int RESET_PRESET_FINE = 128,
    parameter int RESET_GAIN = 'h09,
    parameter int BIAS_WAIT = 100,
    parameter int GEAR_CYCLES = 128
) (
    input  logic       ref_clk,
    // the band search and the monitor will use the divided clock
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic       div_clk,
    /* verilator lint_on UNUSEDSIGNAL */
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
    output logic [1:0] prop_seg,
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

    // registers
    logic enable, auto_relock, manual, search;
    logic [2:0] start_gear;
    logic [3:0] ratio;
    logic [5:0] preset_band;
    logic [7:0] preset_fine;
    logic [3:0] track_shift;
    logic [1:0] prop_override;
    logic prop_override_en;
    logic cal_request;
    logic [4:0] status;

    logic write_ctrl, write_ratio, write_status;
    assign write_ctrl = reg_we && reg_addr == ADDR_CTRL;
    assign write_ratio = reg_we && reg_addr == ADDR_RATIO;
    assign write_status = reg_we && reg_addr == ADDR_STATUS;

    logic loop_start;
    logic cal_fail;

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
            prop_override <= GAIN_INIT[5:4];
            prop_override_en <= GAIN_INIT[6];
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
                prop_override <= reg_wdata[5:4];
                prop_override_en <= reg_wdata[6];
            end

            // a calibration follows start_cal, a new ratio or enable going high
            if ((write_ctrl && (reg_wdata[1] || (reg_wdata[0] && !enable))) || write_ratio)
                cal_request <= 1'b1;
            else if (loop_start)
                cal_request <= 1'b0;
        end
    end

    // sticky status, write 1 to clear
    logic [4:0] status_set;
    assign status_set = {1'b0, 1'b0, cal_fail, 1'b0, 1'b0};
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) status <= '0;
        else status <= (status & ~(write_status ? reg_wdata[4:0] : 5'd0)) | status_set;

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

    logic ready;
    assign ready = enable && !manual && bias_ready && cal_request;
    assign loop_start = (state == IDLE && ready && !search) || (state == SEARCH && search_done);

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) state <= IDLE;
        else if (!enable || manual) state <= IDLE;
        else case (state)
            IDLE:
                if (ready && search) state <= SEARCH;
                else if (ready) state <= LOOP;
            SEARCH: if (search_done) state <= LOOP;
            LOOP: if (cal_request) state <= IDLE;
            default: state <= IDLE;
        endcase
    end

    // band search, not built yet: it hands back the preset band at once
    assign search_done = 1'b1;
    assign search_band = preset_band;

    // loop filter
    logic [5:0] loop_band;
    logic [7:0] loop_fine;
    logic [2:0] gear;

    loop_filter #(.GEAR_CYCLES(GEAR_CYCLES)) filter (
        .clk(ref_clk),
        .rst_n(reset_n),
        .start(loop_start),
        .run(state == LOOP && !cal_request),
        .decision(decision),
        .start_gear(start_gear),
        .preset_band(search ? search_band : preset_band),
        .preset_fine(preset_fine),
        .track_shift(track_shift),
        .band(loop_band),
        .fine(loop_fine),
        .gear(gear),
        .cal_fail(cal_fail)
    );

    // codes to the oscillator
    logic loop_active;
    assign loop_active = state == LOOP;
    assign band = loop_active ? loop_band : preset_band;
    assign fine = loop_active ? loop_fine : preset_fine;
    assign p = ratio;
    assign bias_en = enable;

    // proportional segments by band until the oscillator's table is measured
    always_comb begin
        if (prop_override_en) prop_seg = prop_override;
        else if (band <= 6'd20) prop_seg = 2'd1;
        else if (band <= 6'd41) prop_seg = 2'd2;
        else prop_seg = 2'd3;
    end

    // lock detector and frequency monitor, not built yet
    assign lock = 1'b0;
    assign alarm_freq = 1'b0;
    assign alarm_ref = 1'b0;

    // register read
    always_comb begin
        case (reg_addr)
            ADDR_CTRL: reg_rdata = {search, start_gear, manual, auto_relock, 1'b0, enable};
            ADDR_RATIO: reg_rdata = {4'd0, ratio};
            ADDR_PRESET_BAND: reg_rdata = {2'd0, preset_band};
            ADDR_PRESET_FINE: reg_rdata = preset_fine;
            ADDR_GAIN: reg_rdata = {1'b0, prop_override_en, prop_override, track_shift};
            ADDR_STATUS: reg_rdata = {gear, status};
            ADDR_BAND: reg_rdata = {2'd0, band};
            ADDR_FINE: reg_rdata = fine;
            ADDR_MONCOUNT_LOW: reg_rdata = 8'd0;
            ADDR_MONCOUNT_HIGH: reg_rdata = 8'd0;
            default: reg_rdata = 8'd0;
        endcase
    end

endmodule
