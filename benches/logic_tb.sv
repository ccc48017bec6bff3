// logic_tb: self-checking bench of mapli_logic
`timescale 1ns/1ps

module logic_tb;
    localparam real TCK = 20.0;   // clock period (ns), the one the flow times

    logic       clk = 1'b0;
    logic       rst_n;            // unknown at power-up, low 1 ns later
    logic       ld = 1'b0;
    logic [7:0] d = 8'bx;         // unknown until the first load: reset must not need it
    wire [15:0] row;
    wire [15:0] col;

    integer fd;
    integer failures = 0;
    integer unknown_outputs = 0;
    integer codes_checked = 0;
    bit     compared [0:255];     // codes whose load was compared
    integer k;
    integer r;
    string  outfile;

`ifdef GATE
    // the synthesised netlist has one port a bit
    mapli_logic dut (
        .CLK(clk), .RST_N(rst_n), .LD(ld),
        .\D[0] (d[0]), .\D[1] (d[1]), .\D[2] (d[2]), .\D[3] (d[3]),
        .\D[4] (d[4]), .\D[5] (d[5]), .\D[6] (d[6]), .\D[7] (d[7]),
        .\ROW[0] (row[0]), .\ROW[1] (row[1]), .\ROW[2] (row[2]), .\ROW[3] (row[3]),
        .\ROW[4] (row[4]), .\ROW[5] (row[5]), .\ROW[6] (row[6]), .\ROW[7] (row[7]),
        .\ROW[8] (row[8]), .\ROW[9] (row[9]), .\ROW[10] (row[10]), .\ROW[11] (row[11]),
        .\ROW[12] (row[12]), .\ROW[13] (row[13]), .\ROW[14] (row[14]), .\ROW[15] (row[15]),
        .\COL[0] (col[0]), .\COL[1] (col[1]), .\COL[2] (col[2]), .\COL[3] (col[3]),
        .\COL[4] (col[4]), .\COL[5] (col[5]), .\COL[6] (col[6]), .\COL[7] (col[7]),
        .\COL[8] (col[8]), .\COL[9] (col[9]), .\COL[10] (col[10]), .\COL[11] (col[11]),
        .\COL[12] (col[12]), .\COL[13] (col[13]), .\COL[14] (col[14]), .\COL[15] (col[15])
    );
    localparam VIEW = "gate";
`else
    mapli_logic dut (
        .CLK(clk), .RST_N(rst_n), .LD(ld), .D(d), .ROW(row), .COL(col)
    );
    localparam VIEW = "rtl";
`endif

    // Reference of the serpentine, from the tap numbering k = 16 r + j: row r, and column
    // line j on even rows, 15 - j on odd rows.
    function automatic [15:0] ref_row(input integer code);
        ref_row = 16'd0;
        ref_row[code / 16] = 1'b1;
    endfunction

    function automatic [15:0] ref_col(input integer code);
        integer rr, j;
        rr = code / 16;
        j = code % 16;
        ref_col = 16'd0;
        if (rr % 2 == 0)
            ref_col[j] = 1'b1;
        else
            ref_col[15 - j] = 1'b1;
    endfunction

    // One check: ROW and COL against the reference of the code the register must hold.
    task automatic check(input integer code, input string what);
        logic [15:0] er, ec;
        er = ref_row(code);
        ec = ref_col(code);
        if (row !== er || col !== ec) begin
            failures = failures + 1;
            $fdisplay(fd, "fail %0.2f ns %s: code %0d: ROW %b COL %b, expected ROW %b COL %b",
                      $realtime, what, code, row, col, er, ec);
        end
    endtask

    // Output bits that are x or z.
    task automatic count_unknown(input string what);
        integer n, i;
        n = 0;
        for (i = 0; i < 16; i = i + 1) begin
            if (row[i] !== 1'b0 && row[i] !== 1'b1) n = n + 1;
            if (col[i] !== 1'b0 && col[i] !== 1'b1) n = n + 1;
        end
        if (n > 0) begin
            unknown_outputs = unknown_outputs + n;
            $fdisplay(fd, "unknown %0d bits at %0.2f ns %s: ROW %b COL %b", n, $realtime, what, row, col);
        end
    endtask

    // One clock period: the rising edge a quarter period in, so that inputs set between
    // pulses lead it by TCK / 4 and follow the last edge by 3 TCK / 4.
    task automatic pulse;
        #(TCK / 4) clk = 1'b1;
        #(TCK / 2) clk = 1'b0;
        #(TCK / 4);
    endtask

    initial begin
        if (!$value$plusargs("out=%s", outfile)) begin
            $display("logic_tb: no +out=FILE");
            $fatal(1);
        end
        fd = $fopen(outfile, "w");
        if (fd == 0) begin
            $display("logic_tb: cannot write %s", outfile);
            $fatal(1);
        end
        $fdisplay(fd, "view %s", VIEW);
        for (k = 0; k < 256; k = k + 1) compared[k] = 1'b0;

        // ---- reset: RST_N low from 1 ns, no load, D unknown ---------------------------
        #1 rst_n = 1'b0;
        #(TCK / 4 - 1);
        count_unknown("in reset");
        check(0, "in reset");
        #(TCK / 4) rst_n = 1'b1;
        #(TCK / 4);
        count_unknown("after reset");
        check(0, "after reset");
        // clock edges with LD low (D still unknown) keep code 0
        repeat (3) begin
            pulse;
            count_unknown("after reset, LD low");
            check(0, "after reset, LD low");
        end

        // ---- every code through D/LD, each from the one before -----------------------
        for (k = 0; k < 256; k = k + 1) begin
            d = k[7:0];
            ld = 1'b1;
            #1 check(k == 0 ? 0 : k - 1, "before the edge");
            #(TCK / 4 - 1) clk = 1'b1;
            #1 check(k, "load");
            compared[k] = 1'b1;
            // D moves while CLK is still high: an edge-triggered register ignores it
            d = ~k[7:0];
            #1 check(k, "D moved after the edge");
            #(TCK / 2 - 2) clk = 1'b0;
            #(TCK / 4) ld = 1'b0;
            // LD low holds the code at the next edge
            pulse;
            check(k, "hold with LD low");
        end

        // ---- asynchronous reset: codes 17 r, one in each row 1..15 ---------------------
        for (r = 1; r < 16; r = r + 1) begin
            k = 17 * r;
            d = k[7:0];
            ld = 1'b1;
            pulse;
            check(k, "load before reset");
            #(TCK / 8) rst_n = 1'b0;     // clock low, no edge
            #1 check(0, "reset, no clock edge");
            // a clock edge with LD = 1 while RST_N is low loads nothing
            pulse;
            check(0, "edge in reset");
            #1 rst_n = 1'b1;
            #1 check(0, "reset released");
            ld = 1'b0;
            pulse;
        end

        for (k = 0; k < 256; k = k + 1)
            if (compared[k]) codes_checked = codes_checked + 1;
        $fdisplay(fd, "failures = %0d", failures);
        $fdisplay(fd, "codes_checked = %0d", codes_checked);
        $fdisplay(fd, "unknown_outputs = %0d", unknown_outputs);
        $fdisplay(fd, "end");
        $fclose(fd);
        $finish;
    end
endmodule
