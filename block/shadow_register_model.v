// behavioural reference of shadow_register
module shadow_register_model (clk, rst_n, wr_en, d, strobe, en_h, rst_h, valid_h);
    input clk, rst_n, wr_en, strobe;
    input [15:0] d;
    output [15:0] en_h;
    output rst_h, valid_h;

    reg [15:0] stage, shadow;
    reg valid;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            stage <= 16'h0000;
        else if (wr_en)
            stage <= d;

    always @(posedge strobe or negedge rst_n)
        if (!rst_n) begin
            shadow <= 16'h0000;
            valid <= 1'b0;
        end else begin
            shadow <= stage;
            valid <= 1'b1;
        end

    assign en_h = shadow;
    assign rst_h = rst_n;
    assign valid_h = valid;
endmodule
