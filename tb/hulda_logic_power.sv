`timescale 1ns/100fs

// Gate-level stimulus of the routed hulda_logic for its activity dump.
module hulda_logic_power;

    localparam real HALF_PERIOD = 4.3715;      // 114.375 MHz clk_code
    localparam int  RESET_EDGES = 16;
    localparam int  SETTLE_EDGES = 16;         // trim refresh and pipeline filled before the dump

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
    wire  [62:0] cell_en;
    wire         half_en;
    wire         quarter_en;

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

    // STIMULUS FILE
    // First line: bypass g1 g2 h0 h1 h2 h3 dref, in hex, held from time 0.
    // Then one code a line, in hex, applied at the falling edges.
    string path;
    string vcd;
    int    file;
    int    fields;
    int    cycles = 0;
    int    unknown_outputs = 0;
    logic [5:0] next_code;

    initial begin
        if (!$value$plusargs("stimulus=%s", path) || !$value$plusargs("vcd=%s", vcd))
            $fatal(1, "usage: +stimulus=FILE +vcd=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        fields = $fscanf(file, "%h %h %h %h %h %h %h %h\n",
                         pd_bypass, pd_g1, pd_g2, pd_h0, pd_h1, pd_h2, pd_h3, pd_dref);
        if (fields != 8)
            $fatal(1, "%s: the first line holds %0d of 8 pin fields", path, fields);

        // RESET AND SETTLING
        repeat (RESET_EDGES) @(negedge clk_code);
        rst_n = 1'b1;
        repeat (SETTLE_EDGES) @(negedge clk_code);

        // DUMPED CODE STREAM
        // The dump opens and closes on falling edges, so it spans a whole
        // number of clock periods.
        $dumpfile(vcd);
        $dumpvars(2, dut);
        while ($fscanf(file, "%h\n", next_code) == 1) begin
            code = next_code;
            @(posedge clk_code);
            #(HALF_PERIOD - 0.5);
            if ((^{cell_en, half_en, quarter_en}) === 1'bx)
                unknown_outputs++;
            cycles++;
            @(negedge clk_code);
        end
        $dumpflush;
        $display("cycles %0d", cycles);
        $display("unknown_outputs %0d", unknown_outputs);
        $finish;
    end

endmodule
