// stands in for the generated table, so that each output bit shows which input bit reached it
module prop_table (
    input  logic [3:0] ratio,
    input  logic [3:0] band_group,
    output logic [3:0] code
);
    assign code = ratio ^ band_group;
endmodule
