`timescale 1ns/1ps

// Supply-network predistorter and enable decoder for the Hulda RF-DAC.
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

    // Sums run modulo 2^30 in units of 2^-28. Every partial sum of the taps
    // and the scale sum stay inside 30 signed bits for any pin values.
    localparam int SUM_BITS = 30;
    localparam int TAP_ROWS = 7;

    // STATIC TAP PRODUCTS AND TABLES
    // After reset release one tap's Ac = h g1 and Bc = h g2 are multiplied
    // each cycle. The operands, the carry-save product, the coefficient and
    // the tables each take one register, so every table holds its final
    // value from the seventh edge on and the code must stay 0 until then.
    // Code 0 selects only the zero entries and the reference, and no output
    // depends on the scale at n = 0. With n = 8a + b each tap is
    // T(n) = 512 Ac a + 64 Bc a^2 + 64 Ac b + Bc b^2 + 16 b Bc a, which
    // takes seven rows from eight-entry tables of Ac k, Bc k and Bc k^2.
    // The Bc b^2 entries of tap 0 also carry the reference 1 - dref, so
    // that the stage 1 sum is the scale 1 - dref + d before its floor.
    logic [47:0]                tap_pins;
    logic signed [SUM_BITS-1:0] reference_row;
    logic [2:0]                 load_step;     // tap being selected, 7 when done
    logic [11:0]                step_pins;
    logic [11:0]                step_tap;      // h of the tap being multiplied
    logic [11:0]                linear_gain;   // g1
    logic [11:0]                square_gain;   // g2
    logic [SUM_BITS-1:0]        reference;     // 1 - dref, units of 2^-28
    logic [23:0]                linear_sum_next;
    logic [23:0]                linear_carry_next;
    logic [23:0]                square_sum_next;
    logic [23:0]                square_carry_next;

    assign tap_pins      = {pd_h3, pd_h2, pd_h1, pd_h0};
    assign reference_row = $signed(30'sd1 <<< 28) - $signed({4'b0000, pd_dref, 16'd0});
    assign step_pins     = tap_pins[12*load_step[1:0] +: 12];

    always_ff @(posedge clk_code or negedge rst_n) begin
        if (!rst_n)
            load_step <= '0;
        else if (load_step != 3'd7)
            load_step <= load_step + 3'd1;
    end

    // The operand and product registers need no reset, because no table
    // loads from them before the fourth edge after release.
    always_ff @(posedge clk_code) begin
        step_tap    <= step_pins;
        linear_gain <= pd_g1;
        square_gain <= pd_g2;
        reference   <= reference_row;
    end

    hulda_multiplier #(.WIDTH(12)) linear_multiplier (
        .multiplicand (linear_gain),
        .multiplier   (step_tap),
        .sum          (linear_sum_next),
        .carry        (linear_carry_next)
    );

    hulda_multiplier #(.WIDTH(12)) square_multiplier (
        .multiplicand (square_gain),
        .multiplier   (step_tap),
        .sum          (square_sum_next),
        .carry        (square_carry_next)
    );

    logic [23:0]        linear_sum;
    logic [23:0]        linear_carry;
    logic [23:0]        square_sum;
    logic [23:0]        square_carry;
    logic [23:0]        linear_product;
    logic [23:0]        square_product;
    logic signed [14:0] linear;                // Ac, units of 2^-16
    logic signed [14:0] square;                // Bc, units of 2^-16

    hulda_adder #(.WIDTH(24)) linear_adder (
        .a     (linear_sum),
        .b     (linear_carry),
        .total (linear_product)
    );

    hulda_adder #(.WIDTH(24)) square_adder (
        .a     (square_sum),
        .b     (square_carry),
        .total (square_product)
    );

    always_ff @(posedge clk_code) begin
        linear_sum   <= linear_sum_next;
        linear_carry <= linear_carry_next;
        square_sum   <= square_sum_next;
        square_carry <= square_carry_next;
        linear       <= linear_product[23:9];
        square       <= square_product[23:9];
    end

    // TABLE ENTRIES
    // Only the odd multiples and the squares 9, 25 and 49 need adders. The
    // other entries are shifts of those.
    logic [7:0][17:0]         linear_entries;    // Ac k
    logic [7:0][17:0]         square_entries;    // Bc k
    logic [7:0][SUM_BITS-1:0] power_entries;     // Bc k^2
    logic [7:0][SUM_BITS-1:0] reference_entries; // Bc k^2 + 1 - dref

    genvar m;
    generate
        for (genvar k = 1; k < 8; k += 2) begin : odd
            hulda_multiple #(.VALUE_BITS(15), .WIDTH(18), .FACTOR(k)) linear_multiple (
                .value  (linear),
                .addend ('0),
                .total  (linear_entries[k])
            );

            hulda_multiple #(.VALUE_BITS(15), .WIDTH(18), .FACTOR(k)) square_multiple (
                .value  (square),
                .addend ('0),
                .total  (square_entries[k])
            );

            hulda_multiple #(.VALUE_BITS(15), .WIDTH(SUM_BITS), .FACTOR(k * k)) square_power (
                .value  (square),
                .addend ('0),
                .total  (power_entries[k])
            );
        end

        for (genvar k = 0; k < 8; k++) begin : entry
            if (k == 0) begin : zero
                assign linear_entries[k] = '0;
                assign square_entries[k] = '0;
                assign power_entries[k]  = '0;
            end else if (k % 2 == 0) begin : even
                assign linear_entries[k] = linear_entries[k/2] << 1;
                assign square_entries[k] = square_entries[k/2] << 1;
                assign power_entries[k]  = power_entries[k/2] << 2;
            end

            hulda_multiple #(.VALUE_BITS(15), .WIDTH(SUM_BITS), .FACTOR(k * k)) reference_power (
                .value  (square),
                .addend (reference),
                .total  (reference_entries[k])
            );
        end

        // TABLES
        for (m = 0; m < 4; m++) begin : tap
            logic [7:0][17:0]         linear_table;    // Ac k
            logic [7:0][17:0]         square_table;    // Bc k
            logic [7:0][SUM_BITS-1:0] power_table;     // Bc k^2
            logic [7:0][SUM_BITS-1:0] low_power_table; // Bc k^2, with the reference in tap 0

            always_ff @(posedge clk_code or negedge rst_n) begin
                if (!rst_n) begin
                    linear_table    <= '0;
                    square_table    <= '0;
                    power_table     <= '0;
                    low_power_table <= '0;
                end else if (load_step == 3'(m + 3)) begin
                    linear_table    <= linear_entries;
                    square_table    <= square_entries;
                    power_table     <= power_entries;
                    low_power_table <= m == 0 ? reference_entries : power_entries;
                end
            end
        end
    endgenerate

    // TABLE LOOKUP
    // The code register also holds one-hot selects of the code's high and low
    // three bits, so that every table multiplexer is an AND-OR.
    function automatic logic [SUM_BITS-1:0] pick(
        input logic [7:0][SUM_BITS-1:0] table_entries,
        input logic [7:0]               select
    );
        pick = '0;
        for (int k = 0; k < 8; k++)
            pick = pick | table_entries[k] & {SUM_BITS{select[k]}};
    endfunction

    // Picks of one tap: Bc a, Ac a, Bc a^2, Ac b and Bc b^2.
    function automatic logic [4:0][SUM_BITS-1:0] tap_picks(
        input logic [7:0][17:0]         linear_table,
        input logic [7:0][17:0]         square_table,
        input logic [7:0][SUM_BITS-1:0] power_table,
        input logic [7:0][SUM_BITS-1:0] low_power_table,
        input logic [7:0]               high_select,
        input logic [7:0]               low_select
    );
        logic [7:0][SUM_BITS-1:0] linear_wide;
        logic [7:0][SUM_BITS-1:0] square_wide;

        for (int k = 0; k < 8; k++) begin
            linear_wide[k] = SUM_BITS'($signed(linear_table[k]));
            square_wide[k] = SUM_BITS'($signed(square_table[k]));
        end
        tap_picks[0] = pick(square_wide, high_select);
        tap_picks[1] = pick(linear_wide, high_select);
        tap_picks[2] = pick(power_table, high_select);
        tap_picks[3] = pick(linear_wide, low_select);
        tap_picks[4] = pick(low_power_table, low_select);
    endfunction

    function automatic logic [TAP_ROWS-1:0][SUM_BITS-1:0] pick_rows(
        input logic [4:0][SUM_BITS-1:0] picks,
        input logic [2:0]               low
    );
        pick_rows[0] = picks[1] << 9;
        pick_rows[1] = picks[2] << 6;
        pick_rows[2] = picks[3] << 6;
        pick_rows[3] = picks[4];
        for (int j = 0; j < 3; j++)
            pick_rows[4+j] = low[j] ? picks[0] << (4 + j) : '0;
    endfunction

    function automatic logic [TAP_ROWS-1:0][SUM_BITS-1:0] tap_rows(
        input logic [7:0][17:0]         linear_table,
        input logic [7:0][17:0]         square_table,
        input logic [7:0][SUM_BITS-1:0] power_table,
        input logic [7:0][SUM_BITS-1:0] low_power_table,
        input logic [7:0]               high_select,
        input logic [7:0]               low_select,
        input logic [2:0]               low
    );
        tap_rows = pick_rows(tap_picks(linear_table, square_table, power_table, low_power_table,
                                       high_select, low_select), low);
    endfunction

    // CODE REGISTER
    logic [5:0] code_now;                      // n[k]
    logic [7:0] high_select;                   // one-hot of n[k][5:3]
    logic [7:0] low_select;                    // one-hot of n[k][2:0]

    always_ff @(posedge clk_code or negedge rst_n) begin
        if (!rst_n) begin
            code_now    <= '0;
            high_select <= '0;
            low_select  <= '0;
        end else begin
            code_now    <= code;
            high_select <= 8'b1 << code[5:3];
            low_select  <= 8'b1 << code[2:0];
        end
    end

    // The current tap's tables are looked up from the code pins and its
    // seven rows reduced to two ahead of the code register, because the
    // select fan-out, the lookup and the tree do not fit into stage 1 at the
    // slow corner. Tap 0's tables are loaded by the fourth edge after
    // release, before any nonzero code.
    logic [SUM_BITS-1:0] current_sum_next;
    logic [SUM_BITS-1:0] current_carry_next;
    logic [SUM_BITS-1:0] current_sum;          // T0(n[k]) in carry-save form
    logic [SUM_BITS-1:0] current_carry;

    hulda_compressor #(.ROWS(TAP_ROWS), .WIDTH(SUM_BITS)) current_tree (
        .rows  (pick_rows(tap_picks(tap[0].linear_table, tap[0].square_table, tap[0].power_table,
                                    tap[0].low_power_table, 8'b1 << code[5:3], 8'b1 << code[2:0]),
                          code[2:0])),
        .sum   (current_sum_next),
        .carry (current_carry_next)
    );

    always_ff @(posedge clk_code or negedge rst_n) begin
        if (!rst_n) begin
            current_sum   <= '0;
            current_carry <= '0;
        end else begin
            current_sum   <= current_sum_next;
            current_carry <= current_carry_next;
        end
    end

    // PAST TAPS
    // T3, T2 and T1 of the current code enter a transposed chain one cycle
    // ahead, kept in carry-save form, so that each register adds one tap.
    logic [2:0][SUM_BITS-1:0] partial_sum;     // T3(n[k-1]), then T2 + T3, then P
    logic [2:0][SUM_BITS-1:0] partial_carry;
    logic [2:0][SUM_BITS-1:0] partial_sum_next;
    logic [2:0][SUM_BITS-1:0] partial_carry_next;

    hulda_compressor #(.ROWS(TAP_ROWS), .WIDTH(SUM_BITS)) tap3_tree (
        .rows  (tap_rows(tap[3].linear_table, tap[3].square_table, tap[3].power_table, tap[3].low_power_table,
                         high_select, low_select, code_now[2:0])),
        .sum   (partial_sum_next[2]),
        .carry (partial_carry_next[2])
    );

    hulda_compressor #(.ROWS(TAP_ROWS + 2), .WIDTH(SUM_BITS)) tap2_tree (
        .rows  ({tap_rows(tap[2].linear_table, tap[2].square_table, tap[2].power_table, tap[2].low_power_table,
                          high_select, low_select, code_now[2:0]),
                 partial_sum[2], partial_carry[2]}),
        .sum   (partial_sum_next[1]),
        .carry (partial_carry_next[1])
    );

    hulda_compressor #(.ROWS(TAP_ROWS + 2), .WIDTH(SUM_BITS)) tap1_tree (
        .rows  ({tap_rows(tap[1].linear_table, tap[1].square_table, tap[1].power_table, tap[1].low_power_table,
                          high_select, low_select, code_now[2:0]),
                 partial_sum[1], partial_carry[1]}),
        .sum   (partial_sum_next[0]),
        .carry (partial_carry_next[0])
    );

    always_ff @(posedge clk_code or negedge rst_n) begin
        if (!rst_n) begin
            partial_sum   <= '0;
            partial_carry <= '0;
        end else begin
            partial_sum   <= partial_sum_next;
            partial_carry <= partial_carry_next;
        end
    end

    // STAGE 1: DROOP ESTIMATE
    logic [SUM_BITS-1:0] droop_sum;
    logic [SUM_BITS-1:0] droop_carry;
    logic [SUM_BITS-1:0] scale_sum;            // (1 - dref + d) 2^12
    logic signed [17:0]  scale;                // 1 - dref + d, units of 2^-16
    logic [5:0]          code_scale;

    hulda_compressor #(.ROWS(4), .WIDTH(SUM_BITS)) droop_tree (
        .rows  ({current_sum, current_carry, partial_sum[0], partial_carry[0]}),
        .sum   (droop_sum),
        .carry (droop_carry)
    );

    hulda_adder #(.WIDTH(SUM_BITS)) scale_adder (
        .a     (droop_sum),
        .b     (droop_carry),
        .total (scale_sum)
    );

    // The radix-4 Booth rows of 4 n scale and the first level of their tree
    // are formed at the end of stage 1, because they do not fit into stage 2
    // at the slow corner. n is unsigned, so the top digit is n[5]. Only bits 23:16 of
    // 4 n scale + 2^15 are used, because the clamp below is decided from the
    // scale alone, so the product runs modulo 2^24. A negative digit row is
    // the inverted multiple, and its +1 goes into the last row beside the
    // rounding bit.
    localparam int PRODUCT_BITS = 24;

    logic [3:0]                   digit_one;       // |digit| = 1
    logic [3:0]                   digit_two;       // |digit| = 2
    logic [3:0]                   digit_negative;
    logic [8:0]                   code_extended;   // {0, 0, n, 0}
    logic signed [17:0]           scale_next;
    logic [4:0][PRODUCT_BITS-1:0] booth_rows;
    logic [3:0][PRODUCT_BITS-1:0] product_rows_next;
    logic [3:0][PRODUCT_BITS-1:0] product_rows;

    assign code_extended = {2'b00, code_now, 1'b0};
    assign scale_next    = scale_sum[29:12];

    always_comb begin
        logic [PRODUCT_BITS-1:0] scale_wide;
        logic [PRODUCT_BITS-1:0] multiple;
        logic [PRODUCT_BITS-1:0] correction;

        scale_wide = PRODUCT_BITS'(scale_next);
        correction = PRODUCT_BITS'(32768);
        for (int i = 0; i < 4; i++) begin
            digit_one[i]      = code_extended[2*i+1] ^ code_extended[2*i];
            digit_two[i]      = code_extended[2*i+2] ? !code_extended[2*i+1] && !code_extended[2*i]
                                                     : code_extended[2*i+1] && code_extended[2*i];
            digit_negative[i] = code_extended[2*i+2];

            multiple = digit_one[i] ? scale_wide : digit_two[i] ? scale_wide << 1 : '0;
            if (digit_negative[i]) begin
                multiple   = ~multiple;
                correction = correction | PRODUCT_BITS'(1) << (2 + 2 * i);
            end
            booth_rows[i] = multiple << (2 + 2 * i);
        end
        booth_rows[4] = correction;

        product_rows_next[0] = booth_rows[0] ^ booth_rows[1] ^ booth_rows[2];
        product_rows_next[1] = (booth_rows[0] & booth_rows[1] | booth_rows[0] & booth_rows[2]
                                | booth_rows[1] & booth_rows[2]) << 1;
        product_rows_next[2] = booth_rows[3];
        product_rows_next[3] = booth_rows[4];
    end

    always_ff @(posedge clk_code or negedge rst_n) begin
        if (!rst_n) begin
            scale        <= '0;
            code_scale   <= '0;
            product_rows <= '0;
        end else begin
            scale        <= scale_next;
            code_scale   <= code_now;
            product_rows <= product_rows_next;
        end
    end

    // STAGE 2: SCALE AND ROUND
    logic [PRODUCT_BITS-1:0] product_sum;
    logic [PRODUCT_BITS-1:0] product_carry;
    logic [PRODUCT_BITS-1:0] scaled_round;     // 4 n scale + 2^15
    logic [7:0]              rounded;

    hulda_compressor #(.ROWS(4), .WIDTH(PRODUCT_BITS)) product_tree (
        .rows  (product_rows),
        .sum   (product_sum),
        .carry (product_carry)
    );

    hulda_adder #(.WIDTH(PRODUCT_BITS)) product_adder (
        .a     (product_sum),
        .b     (product_carry),
        .total (scaled_round)
    );

    assign rounded = scaled_round[23:16];

    // CLAMP
    // With the scale as an integer in units of 2^-16, y > 4n exactly when
    // n (scale - 65536) >= 8192 and y < 0 exactly when n scale < -8192. Both
    // are compares of the scale against constants of n beside the product.
    logic [63:0][17:0] over_limit;
    logic [63:0][17:0] under_limit;

    generate
        for (genvar n = 0; n < 64; n++) begin : limit
            if (n == 0) begin : none
                assign over_limit[n]  = 18'h1ffff;
                assign under_limit[n] = 18'h20000;
            end else begin : bound
                assign over_limit[n]  = 18'(65536 + (8192 + n - 1) / n);
                assign under_limit[n] = 18'(-(8192 / n));
            end
        end
    endgenerate

    logic full_scale;                          // y = 4 n
    logic zero_scale;                          // y = 0

    assign full_scale = pd_bypass || scale >= $signed(over_limit[code_scale]);
    assign zero_scale = scale < $signed(under_limit[code_scale]);

    // THERMOMETER DECODE
    // Cell i is on when y[7:5] > i / 8, or y[7:5] = i / 8 and y[4:2] > i % 8.
    logic [2:0]  level_high;
    logic [2:0]  level_low;
    logic [7:0]  high_above;
    logic [7:0]  high_equal;
    logic [7:0]  low_above;
    logic [62:0] full_cells;
    logic [62:0] cell_next;

    assign level_high = rounded[7:5];
    assign level_low  = rounded[4:2];

    always_comb begin
        for (int i = 0; i < 8; i++) begin
            high_above[i] = level_high > 3'(i);
            high_equal[i] = level_high == 3'(i);
            low_above[i]  = level_low > 3'(i);
        end
        for (int i = 0; i < 63; i++) begin
            full_cells[i] = i < code_scale;
            cell_next[i]  = full_scale ? full_cells[i]
                          : !zero_scale && (high_above[i/8] || high_equal[i/8] && low_above[i%8]);
        end
    end

    always_ff @(posedge clk_code or negedge rst_n) begin
        if (!rst_n) begin
            cell_en    <= '0;
            half_en    <= 1'b0;
            quarter_en <= 1'b0;
        end else begin
            cell_en    <= cell_next;
            half_en    <= !full_scale && !zero_scale && rounded[1];
            quarter_en <= !full_scale && !zero_scale && rounded[0];
        end
    end

endmodule

// Carry-save reduction of rows to a sum row and a carry row.
module hulda_compressor #(
    parameter int ROWS = 3,
    parameter int WIDTH = 8
) (
    input  logic [ROWS-1:0][WIDTH-1:0] rows,
    output logic [WIDTH-1:0]           sum,
    output logic [WIDTH-1:0]           carry
);

    localparam int GROUPS = ROWS / 3;
    localparam int LEFT = ROWS - 3 * GROUPS;
    localparam int NEXT = 2 * GROUPS + LEFT;

    generate
        if (ROWS == 1) begin : single
            assign sum   = rows[0];
            assign carry = '0;
        end else if (ROWS == 2) begin : pair
            assign sum   = rows[0];
            assign carry = rows[1];
        end else begin : level
            (* keep *) logic [NEXT-1:0][WIDTH-1:0] next_rows;

            always_comb begin
                for (int g = 0; g < GROUPS; g++) begin
                    next_rows[2*g]   = rows[3*g] ^ rows[3*g+1] ^ rows[3*g+2];
                    next_rows[2*g+1] = (rows[3*g] & rows[3*g+1] | rows[3*g] & rows[3*g+2] | rows[3*g+1] & rows[3*g+2]) << 1;
                end
                for (int r = 0; r < LEFT; r++)
                    next_rows[2*GROUPS+r] = rows[3*GROUPS+r];
            end

            hulda_compressor #(.ROWS(NEXT), .WIDTH(WIDTH)) reduce (
                .rows  (next_rows),
                .sum   (sum),
                .carry (carry)
            );
        end
    endgenerate

endmodule

// Radix-4 Booth product of two signed operands in carry-save form.
module hulda_multiplier #(
    parameter int WIDTH = 12
) (
    input  logic [WIDTH-1:0]   multiplicand,
    input  logic [WIDTH-1:0]   multiplier,
    output logic [2*WIDTH-1:0] sum,
    output logic [2*WIDTH-1:0] carry
);

    localparam int DIGITS = WIDTH / 2;
    localparam int PRODUCT_BITS = 2 * WIDTH;

    logic [DIGITS:0][PRODUCT_BITS-1:0] rows;
    logic [WIDTH:0]                    multiplier_extended;  // {multiplier, 0}

    assign multiplier_extended = {multiplier, 1'b0};

    // A negative digit row is the inverted multiple, and its +1 goes into
    // the last row.
    always_comb begin
        logic [PRODUCT_BITS-1:0] single;
        logic [PRODUCT_BITS-1:0] multiple;
        logic [PRODUCT_BITS-1:0] correction;
        logic                    one;
        logic                    two;

        single     = PRODUCT_BITS'($signed(multiplicand));
        correction = '0;
        for (int i = 0; i < DIGITS; i++) begin
            one      = multiplier_extended[2*i+1] ^ multiplier_extended[2*i];
            two      = multiplier_extended[2*i+2] ? !multiplier_extended[2*i+1] && !multiplier_extended[2*i]
                                                  : multiplier_extended[2*i+1] && multiplier_extended[2*i];
            multiple = one ? single : two ? single << 1 : '0;
            if (multiplier_extended[2*i+2]) begin
                multiple   = ~multiple;
                correction = correction | PRODUCT_BITS'(1) << (2 * i);
            end
            rows[i] = multiple << (2 * i);
        end
        rows[DIGITS] = correction;
    end

    hulda_compressor #(.ROWS(DIGITS + 1), .WIDTH(PRODUCT_BITS)) tree (
        .rows  (rows),
        .sum   (sum),
        .carry (carry)
    );

endmodule

// Constant multiple of a signed value plus an addend, from shifted rows.
module hulda_multiple #(
    parameter int VALUE_BITS = 15,
    parameter int WIDTH = 30,
    parameter int FACTOR = 1
) (
    input  logic [VALUE_BITS-1:0] value,
    input  logic [WIDTH-1:0]      addend,
    output logic [WIDTH-1:0]      total
);

    localparam int TERMS = $countones(FACTOR);

    logic [TERMS:0][WIDTH-1:0] rows;
    logic [WIDTH-1:0]          value_wide;
    logic [WIDTH-1:0]          sum;
    logic [WIDTH-1:0]          carry;

    assign value_wide = WIDTH'($signed(value));

    always_comb begin
        int row;

        row = 0;
        for (int j = 0; j < 32; j++)
            if (FACTOR[j]) begin
                rows[row] = value_wide << j;
                row++;
            end
        rows[TERMS] = addend;
    end

    hulda_compressor #(.ROWS(TERMS + 1), .WIDTH(WIDTH)) tree (
        .rows  (rows),
        .sum   (sum),
        .carry (carry)
    );

    hulda_adder #(.WIDTH(WIDTH)) adder (
        .a     (sum),
        .b     (carry),
        .total (total)
    );

endmodule

// Kogge-Stone adder with its prefix levels kept apart from logic resynthesis.
module hulda_adder #(
    parameter int WIDTH = 8
) (
    input  logic [WIDTH-1:0] a,
    input  logic [WIDTH-1:0] b,
    output logic [WIDTH-1:0] total
);

    localparam int LEVELS = $clog2(WIDTH);

    logic [WIDTH-1:0] half_sum;

    assign half_sum = a ^ b;

    generate
        for (genvar level = 0; level <= LEVELS; level++) begin : prefix
            (* keep *) logic [WIDTH-1:0] carry_generate;
            (* keep *) logic [WIDTH-1:0] carry_propagate;

            if (level == 0) begin : first
                assign carry_generate  = a & b;
                assign carry_propagate = half_sum;
            end else begin : merge
                localparam int SPAN = 2 ** (level - 1);
                localparam logic [WIDTH-1:0] LOW_ONES = WIDTH'((1 << SPAN) - 1);

                assign carry_generate  = prefix[level-1].carry_generate
                                       | prefix[level-1].carry_propagate & prefix[level-1].carry_generate << SPAN;
                assign carry_propagate = prefix[level-1].carry_propagate
                                       & (prefix[level-1].carry_propagate << SPAN | LOW_ONES);
            end
        end
    endgenerate

    assign total = half_sum ^ prefix[LEVELS].carry_generate << 1;

endmodule
