`timescale 1ns/1ps

// Co-simulation wrapper that plays codes.hex into hulda_logic with trim.hex.
module hulda_cosim (
    input  logic [1:0]  inputs,                // {clk_code, rst_n}
    output logic [31:0] cells_upper,           // cell_en[62:31]
    output logic [30:0] cells_lower,           // cell_en[30:0]
    output logic [1:0]  fraction               // {half_en, quarter_en}
);

    // The Icarus shim of d_cosim passes one 32-bit word a port and hangs on
    // the first change of a wider port, so the 65 outputs are split in three.
    // It takes ports in declaration order with the MSB first, so the d_out
    // vector still reads cell_en[62], ..., cell_en[0], half_en, quarter_en.

    localparam int CODE_DEPTH = 16384;
    localparam int TRIM_WORDS = 8;

    logic        clk_code;
    logic        rst_n;
    logic [62:0] cell_en;
    logic        half_en;
    logic        quarter_en;

    assign cells_upper = cell_en[62:31];
    assign cells_lower = cell_en[30:0];
    assign fraction    = {half_en, quarter_en};

    // INPUT LEVELS
    // An adc_bridge with in_low below in_high passes X between its
    // thresholds, and 0 to X to 1 would clock the logic twice. Each input
    // holds its last known level through X or Z.
    initial begin
        clk_code = 1'b0;
        rst_n    = 1'b0;
    end

    always @(inputs) begin
        if (inputs[1] === 1'b0 || inputs[1] === 1'b1)
            clk_code = inputs[1];
        if (inputs[0] === 1'b0 || inputs[0] === 1'b1)
            rst_n = inputs[0];
    end

    // FILE CHECK
    // Counts the values in a hex file of one value a line and stops the run
    // on a missing file, a line that is not one hex value, or a value above
    // the limit. Under d_cosim a $fatal ends only the Verilog side: ngspice
    // runs on with every enable at 0 and exits with status 0, so the bench
    // must fail on the FATAL line or on a missing "hulda_cosim:" line.
    function automatic int count_values(input string path, input int limit);
        string  text;
        string  rest;
        int     file;
        int     line;
        int     values;
        int     fields;
        logic [31:0] value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "hulda_cosim: cannot open %s in the working folder", path);
        line = 0;
        values = 0;
        while ($fgets(text, file) != 0) begin
            line++;
            rest = "";
            fields = $sscanf(text, "%h %s", value, rest);
            if (fields <= 0)
                continue;
            if (fields != 1 || ^value === 1'bx || value > limit)
                $fatal(1, "hulda_cosim: %s line %0d is garbled: %s", path, line, text);
            values++;
        end
        $fclose(file);
        return values;
    endfunction

    // TRIM REGISTERS
    // Order: bypass, g1, g2, h0, h1, h2, h3, dref.
    logic [11:0] trim [0:TRIM_WORDS-1];

    // CODE SEQUENCE
    logic [5:0]  codes [0:CODE_DEPTH-1];
    int          code_count;

    initial begin
        if (count_values("trim.hex", 12'hfff) != TRIM_WORDS)
            $fatal(1, "hulda_cosim: trim.hex must hold exactly %0d values", TRIM_WORDS);
        $readmemh("trim.hex", trim);
        for (int i = 0; i < TRIM_WORDS; i++)
            if (^trim[i] === 1'bx)
                $fatal(1, "hulda_cosim: trim.hex is garbled at word %0d", i);
        if (trim[0] > 12'h001 || trim[7] > 12'h3ff)
            $fatal(1, "hulda_cosim: trim.hex bypass or dref is out of range");

        code_count = count_values("codes.hex", 63);
        if (code_count == 0 || code_count > CODE_DEPTH)
            $fatal(1, "hulda_cosim: codes.hex must hold 1 to %0d codes, not %0d", CODE_DEPTH, code_count);
        $readmemh("codes.hex", codes, 0, code_count - 1);
        for (int i = 0; i < code_count; i++)
            if (^codes[i] === 1'bx)
                $fatal(1, "hulda_cosim: codes.hex is garbled at word %0d", i);

        $display("hulda_cosim: %0d codes, trim %h %h %h %h %h %h %h %h", code_count,
                 trim[0], trim[1], trim[2], trim[3], trim[4], trim[5], trim[6], trim[7]);
    end

    // CODE PLAYBACK
    // The first rising edge after reset samples codes[0]. The last code is
    // held past the end of the file.
    int         index;
    logic [5:0] code;

    always_ff @(posedge clk_code or negedge rst_n) begin
        if (!rst_n)
            index <= 0;
        else if (index < code_count - 1)
            index <= index + 1;
    end

    assign code = codes[index];

    hulda_logic logic_core (
        .clk_code   (clk_code),
        .rst_n      (rst_n),
        .code       (code),
        .pd_bypass  (trim[0][0]),
        .pd_g1      (trim[1]),
        .pd_g2      (trim[2]),
        .pd_h0      (trim[3]),
        .pd_h1      (trim[4]),
        .pd_h2      (trim[5]),
        .pd_h3      (trim[6]),
        .pd_dref    (trim[7][9:0]),
        .cell_en    (cell_en),
        .half_en    (half_en),
        .quarter_en (quarter_en)
    );

endmodule
