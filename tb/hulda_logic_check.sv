`timescale 1ns/1ps

// Self-checking testbench of hulda_logic against vectors from the model.
module hulda_logic_check;

    localparam real HALF_PERIOD = 4.3715;      // 114.375 MHz clk_code
    localparam int  FIELDS = 13;
    localparam int  REPORT_LIMIT = 20;

    logic        clk_code = 1'b0;
    logic        rst_n = 1'b0;
    logic [5:0]  code = '0;
    logic        pd_bypass = 1'b0;
    logic [11:0] pd_g1 = '0;
    logic [11:0] pd_g2 = '0;
    logic [11:0] pd_h0 = '0;
    logic [11:0] pd_h1 = '0;
    logic [11:0] pd_h2 = '0;
    logic [11:0] pd_h3 = '0;
    logic [9:0]  pd_dref = '0;
    logic [62:0] cell_en;
    logic        half_en;
    logic        quarter_en;

    hulda_logic dut (
        .clk_code   (clk_code),
        .rst_n      (rst_n),
        .code       (code),
        .pd_bypass  (pd_bypass),
        .pd_g1      (pd_g1),
        .pd_g2      (pd_g2),
        .pd_h0      (pd_h0),
        .pd_h1      (pd_h1),
        .pd_h2      (pd_h2),
        .pd_h3      (pd_h3),
        .pd_dref    (pd_dref),
        .cell_en    (cell_en),
        .half_en    (half_en),
        .quarter_en (quarter_en)
    );

    always #(HALF_PERIOD) clk_code = ~clk_code;

    // VECTORS
    // One line a cycle: rst_n code bypass g1 g2 h0 h1 h2 h3 dref cells half quarter,
    // in hex. The line is applied at the falling edge and the outputs are
    // checked 1 ns after the next rising edge. An unknown output counts as a
    // mismatch too.
    string       path;
    string       text;
    string       word;
    int          file;
    int          line = 0;
    int          fields;
    logic        next_rst_n;
    logic [5:0]  next_code;
    logic [62:0] expected_cells;
    logic        expected_half;
    logic        expected_quarter;

    // CHECKS
    int cycles = 0;
    int mismatches = 0;
    int unknown_outputs = 0;

    task automatic check(input logic [64:0] expected, input string when);
        logic [64:0] actual;

        actual = {cell_en, half_en, quarter_en};
        if (^actual === 1'bx) begin
            mismatches++;
            unknown_outputs++;
            if (mismatches <= REPORT_LIMIT)
                $display("unknown output at line %0d %s: got %b", line, when, actual);
        end else if (actual !== expected) begin
            mismatches++;
            if (mismatches <= REPORT_LIMIT)
                $display("mismatch at line %0d %s: got %h expected %h", line, when, actual, expected);
        end
    endtask

    initial begin
        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "no +vectors=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open vector file %s", path);

        @(negedge clk_code);
        while ($fgets(text, file) != 0) begin
            line++;
            if ($sscanf(text, "%s", word) <= 0)
                continue;

            // A trailing field is read into word, so that a long line fails too.
            fields = $sscanf(text, "%h %h %h %h %h %h %h %h %h %h %h %h %h %s",
                             next_rst_n, next_code, pd_bypass, pd_g1, pd_g2, pd_h0, pd_h1, pd_h2, pd_h3,
                             pd_dref, expected_cells, expected_half, expected_quarter, word);
            if (fields != FIELDS)
                $fatal(1, "vector file %s line %0d: %0d fields read, not %0d", path, line, fields, FIELDS);
            if (^{next_rst_n, next_code, pd_bypass, pd_g1, pd_g2, pd_h0, pd_h1, pd_h2, pd_h3, pd_dref,
                  expected_cells, expected_half, expected_quarter} === 1'bx)
                $fatal(1, "vector file %s line %0d holds a value that is not hex", path, line);
            rst_n = next_rst_n;
            code  = next_code;

            // The reset is asynchronous, so the outputs must clear before the edge.
            #1;
            if (!rst_n)
                check('0, "before the edge in reset");

            @(posedge clk_code);
            #1;
            check({expected_cells, expected_half, expected_quarter}, "after the edge");
            cycles++;
            @(negedge clk_code);
        end
        $fclose(file);

        if (cycles == 0)
            $fatal(1, "vector file %s holds no cycles", path);
        $display("cycles %0d", cycles);
        $display("mismatches %0d", mismatches);
        $display("unknown_outputs %0d", unknown_outputs);
        $finish;
    end

endmodule
