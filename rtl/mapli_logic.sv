// mapli_logic: code register and row/column decoder
module mapli_logic (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        LD,
    input  logic [7:0]  D,
    output logic [15:0] ROW,
    output logic [15:0] COL
);
    logic [7:0] code;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            code <= 8'd0;
        else if (LD)
            code <= D;
    end

    mapli_decoder u_decoder (
        .D   (code),
        .ROW (ROW),
        .COL (COL)
    );
endmodule
