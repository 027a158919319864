// ingamp_ctrl whose mode output is never driven, for the reset test
module ingamp_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cs_n,
    input  logic       sdi,
    output logic       mode,
    output logic [3:0] trim,
    output logic [4:0] offset
);
    always_ff @(posedge cs_n or negedge rst_n) begin
        if (!rst_n) begin
            trim <= 4'd8;
            offset <= 5'd0;
        end
    end
endmodule
