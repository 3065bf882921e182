`timescale 1ns/1ps

// Stand-in for hulda_logic whose quarter enable has no reset.
module hulda_logic (
    input  logic        clk_code,
    input  logic        rst_n,
    input  logic [5:0]  code,
    input  logic        pd_bypass,
    input  logic [11:0] pd_g1,
    input  logic [11:0] pd_g2,
    input  logic [11:0] pd_h0,
    input  logic [11:0] pd_h1,
    input  logic [11:0] pd_h2,
    input  logic [11:0] pd_h3,
    input  logic [9:0]  pd_dref,
    output logic [62:0] cell_en,
    output logic        half_en,
    output logic        quarter_en
);

    always_ff @(posedge clk_code or negedge rst_n) begin
        if (!rst_n) begin
            cell_en <= '0;
            half_en <= 1'b0;
        end else begin
            cell_en <= {57'd0, code};
            half_en <= pd_bypass;
        end
    end

    always_ff @(posedge clk_code)
        quarter_en <= code[0];

endmodule
