module pll_cosim #(
    parameter int RESET_CTRL = 'h85,
    parameter int RESET_RATIO = 0,
    parameter int RESET_PRESET_BAND = 32,
    parameter int RESET_PRESET_FINE = 128,
    parameter int RESET_GAIN = 'h09,
    parameter int BIAS_WAIT = 100,
    parameter int GEAR_CYCLES = 128,
    parameter bit CODES_FROM_RESET = 1'b0
) (
    input  logic [16:0] in,
    output logic [33:0] out
);

    logic ref_clk, div_clk, decision, rst_n, reg_we;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;
    assign {ref_clk, div_clk, decision, rst_n, reg_we, reg_addr, reg_wdata} = in;

    logic [7:0] reg_rdata;
    logic lock, alarm_freq, alarm_ref, bias_en;
    logic [5:0] band;
    logic [7:0] fine;
    logic [3:0] prop_seg;
    logic [3:0] p;

    // d_cosim holds every output at zero through the operating point. With CODES_FROM_RESET
    // the ratio and codes leave as their difference from the reset values, which the bench's
    // bridges undo, so the circuit's operating point already sees the reset codes.
    logic [3:0] p_out;
    logic [5:0] band_out;
    logic [7:0] fine_out;
    assign p_out = CODES_FROM_RESET ? p ^ 4'(RESET_RATIO) : p;
    assign band_out = CODES_FROM_RESET ? band ^ 6'(RESET_PRESET_BAND) : band;
    assign fine_out = CODES_FROM_RESET ? fine ^ 8'(RESET_PRESET_FINE) : fine;
    assign out = {lock, alarm_freq, alarm_ref, bias_en, p_out, prop_seg, band_out, fine_out, reg_rdata};

    pll_ctrl #(
        .RESET_CTRL(RESET_CTRL),
        .RESET_RATIO(RESET_RATIO),
        .RESET_PRESET_BAND(RESET_PRESET_BAND),
        .RESET_PRESET_FINE(RESET_PRESET_FINE),
        .RESET_GAIN(RESET_GAIN),
        .BIAS_WAIT(BIAS_WAIT),
        .GEAR_CYCLES(GEAR_CYCLES)
    ) ctrl (
        .ref_clk(ref_clk),
        .div_clk(div_clk),
        .decision(decision),
        .rst_n(rst_n),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_we(reg_we),
        .reg_rdata(reg_rdata),
        .lock(lock),
        .alarm_freq(alarm_freq),
        .alarm_ref(alarm_ref),
        .band(band),
        .fine(fine),
        .prop_seg(prop_seg),
        .p(p),
        .bias_en(bias_en)
    );

endmodule
