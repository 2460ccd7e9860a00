module edge_counter #(
    parameter int WIDTH = 5
) (
    input  logic             source_clk,
    input  logic             source_rst_n,
    input  logic             clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] edges
);

    // gray count in the source domain
    logic [WIDTH-1:0] source_count, source_next, gray;
    assign source_next = source_count + 1'b1;
    always_ff @(posedge source_clk or negedge source_rst_n)
        if (!source_rst_n) begin
            source_count <= '0;
            gray <= '0;
        end else begin
            source_count <= source_next;
            gray <= source_next ^ (source_next >> 1);
        end

    // two-flop synchroniser
    logic [WIDTH-1:0] gray_meta, gray_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
        end

    logic [WIDTH-1:0] count, count_last;
    always_comb
        for (int bit_index = 0; bit_index < WIDTH; bit_index++)
            count[bit_index] = ^(gray_sync >> bit_index);

    // new source edges since the last destination edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) count_last <= '0;
        else count_last <= count;
    assign edges = count - count_last;

endmodule
