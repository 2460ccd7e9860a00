module freq_monitor #(
    parameter int WINDOW_CYCLES = 256,
    parameter int EXPECTED = 512,
    parameter int TOLERANCE = 9,
    parameter int REF_TIMEOUT = 4,
    parameter int REF_WAKE = 8,
    parameter int COUNT_BITS = 11,
    parameter int EDGE_BITS = 5
) (
    input  logic                  ref_clk,
    input  logic                  ref_rst_n,
    input  logic                  div_clk,
    input  logic                  div_rst_n,
    input  logic                  armed,
    input  logic                  restart,
    output logic                  restart_done,
    output logic [COUNT_BITS-1:0] count_word,
    output logic                  alarm_freq,
    output logic                  alarm_ref
);

    localparam int WINDOW_BITS = $clog2(WINDOW_CYCLES);
    localparam int TIMEOUT_BITS = $clog2(REF_TIMEOUT + 1);
    localparam int WAKE_BITS = $clog2(REF_WAKE);
    localparam logic [COUNT_BITS-1:0] COUNT_TOP = {COUNT_BITS{1'b1}};
    localparam logic [COUNT_BITS-1:0] ALARM_LOW = COUNT_BITS'(EXPECTED - TOLERANCE);
    localparam logic [COUNT_BITS-1:0] ALARM_HIGH = COUNT_BITS'(EXPECTED + TOLERANCE);

    // reference edges seen from the divided clock
    logic [EDGE_BITS-1:0] edges;
    edge_counter #(.WIDTH(EDGE_BITS)) reference_edges (
        .source_clk(ref_clk),
        .source_rst_n(ref_rst_n),
        .clk(div_clk),
        .rst_n(div_rst_n),
        .edges(edges)
    );

    // arming and window restart from the reference domain
    logic [1:0] armed_sync;
    logic [2:0] restart_sync;
    logic armed_here, restart_here;
    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) begin
            armed_sync <= '0;
            restart_sync <= '0;
        end else begin
            armed_sync <= {armed_sync[0], armed};
            restart_sync <= {restart_sync[1:0], restart};
        end
    assign armed_here = armed_sync[1];
    assign restart_here = restart_sync[2] != restart_sync[1];

    // registered once, so the count's adder starts at a flop
    logic [EDGE_BITS-1:0] edges_held;
    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) edges_held <= '0;
        else edges_held <= edges;

    // lost reference: the divided clock itself times the gap
    // the timeout starts at the first reference count, or REF_WAKE cycles after reset for a
    // reference dead from power-up, because the reference side leaves reset two cycles later
    logic [WAKE_BITS-1:0] wake;
    logic timing;
    logic [TIMEOUT_BITS-1:0] gap;
    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) begin
            wake <= '0;
            timing <= 1'b0;
        end else begin
            if (!timing) wake <= wake + 1'b1;
            if (edges_held != '0 || wake == WAKE_BITS'(REF_WAKE - 1)) timing <= 1'b1;
        end

    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) begin
            gap <= '0;
            alarm_ref <= 1'b0;
        end else if (edges != '0) begin
            gap <= '0;
            alarm_ref <= 1'b0;
        end else if (timing) begin
            if (gap == TIMEOUT_BITS'(REF_TIMEOUT - 1)) alarm_ref <= 1'b1;
            else gap <= gap + 1'b1;
        end

    // the monitor clock is the divided clock halved, kept here as an enable
    logic mon_phase;
    logic [WINDOW_BITS-1:0] mon_cycle;
    logic window_end, closing, request, acknowledged, pending;
    assign window_end = mon_phase && mon_cycle == WINDOW_BITS'(WINDOW_CYCLES - 1);
    assign pending = request != acknowledged;

    // The count is split at bit 6 and its carry held for a cycle, so no adder spans the word at
    // the divided clock's top rate. A window closes one cycle after its last, on that cycle's count.
    localparam int LOW_BITS = 6;
    localparam int HIGH_BITS = COUNT_BITS - LOW_BITS;
    logic [LOW_BITS-1:0] low;
    logic [HIGH_BITS-1:0] high;
    logic carry, full;
    logic [LOW_BITS:0] low_sum;
    logic [HIGH_BITS:0] high_sum;
    logic [COUNT_BITS-1:0] running, finished;
    assign low_sum = {1'b0, low} + (LOW_BITS + 1)'(edges_held);
    assign high_sum = {1'b0, high} + (HIGH_BITS + 1)'(carry);
    assign running = (full || high_sum[HIGH_BITS]) ? COUNT_TOP : {high_sum[HIGH_BITS-1:0], low};

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            mon_phase <= 1'b0;
            mon_cycle <= '0;
            closing <= 1'b0;
            low <= '0;
            high <= '0;
            carry <= 1'b0;
            full <= 1'b0;
            finished <= '0;
            request <= 1'b0;
            alarm_freq <= 1'b0;
        end else if (restart_here) begin
            mon_phase <= 1'b0;
            mon_cycle <= '0;
            closing <= 1'b0;
            low <= '0;
            high <= '0;
            carry <= 1'b0;
            full <= 1'b0;
            alarm_freq <= 1'b0;
        end else begin
            mon_phase <= !mon_phase;
            if (mon_phase) mon_cycle <= mon_cycle + 1'b1;
            closing <= window_end;
            if (closing) begin
                low <= LOW_BITS'(edges_held);
                high <= '0;
                carry <= 1'b0;
                full <= 1'b0;
            end else begin
                low <= low_sum[LOW_BITS-1:0];
                high <= high_sum[HIGH_BITS-1:0];
                carry <= low_sum[LOW_BITS];
                full <= full || high_sum[HIGH_BITS];
            end

            // a count still in flight holds this one back
            if (closing && !pending) begin
                finished <= running;
                request <= !request;
            end

            if (!armed_here) alarm_freq <= 1'b0;
            else if (running >= ALARM_HIGH) alarm_freq <= 1'b1;
            else if (closing) alarm_freq <= running <= ALARM_LOW;
        end
    end

    // restart acknowledged in the reference domain
    logic [1:0] restart_done_sync;
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) restart_done_sync <= '0;
        else restart_done_sync <= {restart_done_sync[0], restart_sync[2]};
    assign restart_done = restart_done_sync[1];

    // finished counts cross as one word
    logic [1:0] request_sync;
    logic [1:0] acknowledge_sync;
    logic acknowledge;
    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) acknowledge_sync <= '0;
        else acknowledge_sync <= {acknowledge_sync[0], acknowledge};
    assign acknowledged = acknowledge_sync[1];

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            request_sync <= '0;
            acknowledge <= 1'b0;
            count_word <= '0;
        end else begin
            request_sync <= {request_sync[0], request};
            if (request_sync[1] != acknowledge) begin
                count_word <= finished;
                acknowledge <= request_sync[1];
            end
        end

endmodule
