module freq_monitor #(
    parameter int WINDOW_CYCLES = 256,
    parameter int EXPECTED = 512,
    parameter int TOLERANCE = 9,
    parameter int REF_TIMEOUT = 4,
    parameter int COUNT_BITS = 11,
    parameter int EDGE_BITS = 5
) (
    input  logic                  ref_clk,
    input  logic                  ref_rst_n,
    input  logic                  div_clk,
    input  logic                  div_rst_n,
    input  logic                  armed,
    input  logic                  restart,
    output logic [COUNT_BITS-1:0] count_word,
    output logic                  alarm_freq,
    output logic                  alarm_ref
);

    localparam int WINDOW_BITS = $clog2(WINDOW_CYCLES);
    localparam int TIMEOUT_BITS = $clog2(REF_TIMEOUT + 1);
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

    // lost reference: the divided clock itself times the gap
    logic [TIMEOUT_BITS-1:0] gap;
    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) begin
            gap <= '0;
            alarm_ref <= 1'b0;
        end else if (edges != '0) begin
            gap <= '0;
            alarm_ref <= 1'b0;
        end else if (gap == TIMEOUT_BITS'(REF_TIMEOUT - 1)) begin
            alarm_ref <= 1'b1;
        end else begin
            gap <= gap + 1'b1;
        end

    // the monitor clock is the divided clock halved, kept here as an enable
    logic mon_phase;
    logic [WINDOW_BITS-1:0] mon_cycle;
    logic [COUNT_BITS-1:0] running, running_next, finished;
    logic window_end, request, acknowledged, pending;
    assign running_next = (COUNT_TOP - running > COUNT_BITS'(edges)) ? running + COUNT_BITS'(edges) : COUNT_TOP;
    assign window_end = mon_phase && mon_cycle == WINDOW_BITS'(WINDOW_CYCLES - 1);
    assign pending = request != acknowledged;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            mon_phase <= 1'b0;
            mon_cycle <= '0;
            running <= '0;
            finished <= '0;
            request <= 1'b0;
            alarm_freq <= 1'b0;
        end else if (restart_here) begin
            mon_phase <= 1'b0;
            mon_cycle <= '0;
            running <= '0;
        end else begin
            mon_phase <= !mon_phase;
            if (mon_phase) mon_cycle <= mon_cycle + 1'b1;
            running <= window_end ? '0 : running_next;

            // a count still in flight holds this one back
            if (window_end && !pending) begin
                finished <= running_next;
                request <= !request;
            end

            if (!armed_here) alarm_freq <= 1'b0;
            else if (running_next >= ALARM_HIGH) alarm_freq <= 1'b1;
            else if (window_end) alarm_freq <= running_next <= ALARM_LOW;
        end
    end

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
