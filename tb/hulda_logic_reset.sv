`timescale 1ns/1ps

// Reset test of hulda_logic: no output is unknown from the reset onwards.
module hulda_logic_reset;

    localparam real HALF_PERIOD = 4.3715;      // 114.375 MHz clk_code
    localparam int  TRIM_VALUES = 8;
    localparam int  REPORT_LIMIT = 10;

    // Every input starts unknown, as the registers inside do.
    logic        clk_code = 1'b0;
    logic        rst_n;
    logic [5:0]  code;
    logic        pd_bypass;
    logic [11:0] pd_g1;
    logic [11:0] pd_g2;
    logic [11:0] pd_h0;
    logic [11:0] pd_h1;
    logic [11:0] pd_h2;
    logic [11:0] pd_h3;
    logic [9:0]  pd_dref;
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

    // SETTINGS
    string       path;
    int          reset_edges;
    int          trim_edge;
    int          unknown_edges;
    int          run_edges;
    int          seed;
    logic [11:0] trim [0:TRIM_VALUES-1];

    // CHECKS
    int checks = 0;
    int unknown_outputs = 0;

    task automatic check(input string when);
        checks++;
        if (^{cell_en, half_en, quarter_en} === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= REPORT_LIMIT)
                $display("unknown output %s: cells %b half %b quarter %b", when, cell_en, half_en, quarter_en);
        end
    endtask

    task automatic clear_pins;
        {pd_bypass, pd_g1, pd_g2, pd_h0, pd_h1, pd_h2, pd_h3, pd_dref} = '0;
    endtask

    task automatic drive_pins;
        pd_bypass = trim[0][0];
        pd_g1     = trim[1];
        pd_g2     = trim[2];
        pd_h0     = trim[3];
        pd_h1     = trim[4];
        pd_h2     = trim[5];
        pd_h3     = trim[6];
        pd_dref   = trim[7][9:0];
    endtask

    initial begin
        if (!$value$plusargs("trim=%s", path))
            $fatal(1, "no +trim=FILE given");
        if (!$value$plusargs("reset_edges=%d", reset_edges) || !$value$plusargs("trim_edge=%d", trim_edge)
            || !$value$plusargs("unknown_edges=%d", unknown_edges) || !$value$plusargs("run_edges=%d", run_edges)
            || !$value$plusargs("seed=%d", seed))
            $fatal(1, "give +reset_edges, +trim_edge, +unknown_edges, +run_edges and +seed");
        if (trim_edge >= run_edges)
            $fatal(1, "trim_edge %0d must come before the last of %0d edges", trim_edge, run_edges);
        if (reset_edges > 0 && (unknown_edges < 1 || unknown_edges >= reset_edges))
            $fatal(1, "unknown_edges %0d must lie within the %0d reset edges", unknown_edges, reset_edges);

        // $readmemh only warns about a missing file, so every value starts unknown.
        for (int i = 0; i < TRIM_VALUES; i++)
            trim[i] = 'x;
        $readmemh(path, trim);
        for (int i = 0; i < TRIM_VALUES; i++)
            if (^trim[i] === 1'bx)
                $fatal(1, "trim file %s value %0d did not load", path, i + 1);

        // POWER-UP
        #1;
        if ({cell_en, half_en, quarter_en} !== {65{1'bx}})
            $fatal(1, "outputs are known before the reset, so the test would show nothing");

        // RESET
        // The pins and the code stay unknown for the first edges in reset.
        // With no edge in reset, as in the whole-circuit bench, the pins are
        // set as rst_n falls. A late trim holds them at 0 until trim_edge
        // edges after release, as an SoC that writes its registers later.
        rst_n = 1'b0;
        if (reset_edges == 0)
            if (trim_edge > 0)
                clear_pins();
            else
                drive_pins();
        #1 check("after rst_n fell");
        for (int edge_index = 1; edge_index <= reset_edges; edge_index++) begin
            @(posedge clk_code);
            #1 check($sformatf("after edge %0d in reset", edge_index));
            @(negedge clk_code);
            if (edge_index == unknown_edges)
                if (trim_edge > 0)
                    clear_pins();
                else
                    drive_pins();
            if (edge_index >= unknown_edges)
                code = 6'($random(seed));
        end

        // RELEASE
        // Codes follow the release at once.
        rst_n = 1'b1;
        code  = 6'($random(seed));
        for (int edge_index = 1; edge_index <= run_edges; edge_index++) begin
            @(posedge clk_code);
            #1 check($sformatf("after edge %0d after release", edge_index));
            @(negedge clk_code);
            code = 6'($random(seed));
            if (edge_index == trim_edge)
                drive_pins();
        end

        if (checks == 0)
            $fatal(1, "no output was checked");
        $display("reset_checks %0d", checks);
        $display("unknown_outputs %0d", unknown_outputs);
        $finish;
    end

endmodule
