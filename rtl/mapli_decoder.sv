// mapli_decoder: row and column select of the tap-switch matrix
module mapli_decoder (
    input  logic [7:0]  D,
    output logic [15:0] ROW,
    output logic [15:0] COL
);
    logic [3:0] row_idx;
    logic [3:0] col_idx;

    assign row_idx = D[7:4];
    // Odd rows run right to left: 15 - j is the bitwise complement of j.
    assign col_idx = D[4] ? ~D[3:0] : D[3:0];

    assign ROW = 16'b1 << row_idx;
    assign COL = 16'b1 << col_idx;
endmodule
