`timescale 1ns/1ps

// Supply-network predistorter and enable decoder for the Hulda RF-DAC.
package hulda_rows;

    // -2^top of each Booth row of VALUE_BITS + 1 bits, summed, which with
    // the rows' inverted sign bits stands for their sign extension.
    function automatic logic [31:0] hulda_sign_constant(int bits, int digits, int shift);
        logic [31:0] total;

        total = '0;
        for (int i = 0; i < digits; i++)
            total = total - (32'd1 << (shift + 2 * i + bits - 1));
        return total;
    endfunction

endpackage

module hulda_logic
    import hulda_rows::*;
(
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

    // Tap sums run modulo 2^29 in units of 2^-28, which holds
    // 1 - dref + the past taps (0.018 to 1.74) for any pin values. The level
    // sum Y runs modulo 2^30 in units of 2^-20 of a quarter LSB and spans
    // -64 to 523 quarter LSB.
    localparam int TAP_BITS = 29;
    localparam int LEVEL_BITS = 30;
    localparam int COEFFICIENT_BITS = 15;
    localparam int SCALE_BITS = 15;

    // RESET SYNCHRONISER
    // Asserted with rst_n, released on the second clk_code edge after it.
    logic [1:0] release_sync;
    logic       reset_n;

    always_ff @(posedge clk_code or negedge rst_n) begin
        if (!rst_n)
            release_sync <= '0;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign reset_n = release_sync[1];

    // COEFFICIENT REFRESH
    // A free-running pointer loads one tap's h with g1 and g2 into the
    // operand registers every edge, and the edge after, the two products
    // are written into that tap's A = h g1 and B = h g2. The operands have
    // no reset and load during reset too, so they hold known pins by the
    // first edge after release.
    logic [1:0]  pointer;
    logic [1:0]  operand_tap;
    logic [11:0] operand_h;
    logic [11:0] operand_g1;
    logic [11:0] operand_g2;
    logic [11:0] tap_pins [4];

    assign tap_pins = '{pd_h0, pd_h1, pd_h2, pd_h3};

    always_ff @(posedge clk_code or negedge reset_n) begin
        if (!reset_n)
            pointer <= '0;
        else
            pointer <= pointer + 2'd1;
    end

    always_ff @(posedge clk_code) begin
        operand_tap <= pointer;
        operand_h   <= tap_pins[pointer];
        operand_g1  <= pd_g1;
        operand_g2  <= pd_g2;
    end

    logic [23:0] linear_product;               // h g1
    logic [23:0] square_product;               // h g2

    hulda_product #(.WIDTH(12)) linear_multiplier (
        .multiplicand (operand_g1),
        .multiplier   (operand_h),
        .product      (linear_product)
    );

    hulda_product #(.WIDTH(12)) square_multiplier (
        .multiplicand (operand_g2),
        .multiplier   (operand_h),
        .product      (square_product)
    );

    logic [COEFFICIENT_BITS-1:0] linear [4];   // A_m, units of 2^-16
    logic [COEFFICIENT_BITS-1:0] square [4];   // B_m, units of 2^-16

    always_ff @(posedge clk_code or negedge reset_n) begin
        if (!reset_n) begin
            for (int m = 0; m < 4; m++) begin
                linear[m] <= '0;
                square[m] <= '0;
            end
        end else begin
            linear[operand_tap] <= linear_product[23:9];
            square[operand_tap] <= square_product[23:9];
        end
    end

    // CODE REGISTER
    // The register also holds n^2 and floor(n^3 / 64) from constant tables
    // of the code pins, so that only the Booth encoding lies ahead of the
    // row multiplexers.
    logic [11:0] square_next;
    logic [11:0] cube_next;

    hulda_power_table powers (
        .code   (code),
        .square (square_next),
        .cube   (cube_next)
    );

    logic [5:0]  code_now;                     // n[k]
    logic [11:0] code_square;                  // n[k]^2
    logic [11:0] code_cube;                    // floor(n[k]^3 / 64)
    logic        bypass_now;

    always_ff @(posedge clk_code or negedge reset_n) begin
        if (!reset_n) begin
            code_now    <= '0;
            code_square <= '0;
            code_cube   <= '0;
            bypass_now  <= 1'b0;
        end else begin
            code_now    <= code;
            code_square <= square_next;
            code_cube   <= cube_next;
            bypass_now  <= pd_bypass;
        end
    end

    // CODE DIGITS
    logic [3:0] code_one, code_two, code_negative;
    logic [6:0] square_one, square_two, square_negative;
    logic [6:0] cube_one, cube_two, cube_negative;

    hulda_booth_encoder #(.BITS(6), .SIGNED(0)) code_digits (
        .value (code_now), .one (code_one), .two (code_two), .negative (code_negative)
    );

    hulda_booth_encoder #(.BITS(12), .SIGNED(0)) square_digits (
        .value (code_square), .one (square_one), .two (square_two), .negative (square_negative)
    );

    hulda_booth_encoder #(.BITS(12), .SIGNED(0)) cube_digits (
        .value (code_cube), .one (cube_one), .two (cube_two), .negative (cube_negative)
    );

    // PAST TAPS
    // T_m(n) = 64 A_m n + B_m n^2 of the code register enters a transposed
    // chain in carry-save form, so that each register adds one tap, and the
    // last step resolves S = 1 - dref + T_1 + T_2 + T_3 a cycle ahead of
    // its code.
    localparam logic [31:0] TAP_CONSTANT = hulda_sign_constant(COEFFICIENT_BITS + 1, 4, 6)
                                         + hulda_sign_constant(COEFFICIENT_BITS + 1, 7, 0);

    logic [11:0][TAP_BITS-1:0] tap_rows [1:3];

    for (genvar m = 1; m <= 3; m++) begin : tap
        hulda_booth_rows #(.VALUE_BITS(COEFFICIENT_BITS), .DIGITS(4), .WIDTH(TAP_BITS), .SHIFT(6)) linear_rows (
            .value    (linear[m]),
            .one      (code_one),
            .two      (code_two),
            .negative (code_negative),
            .rows     (tap_rows[m][3:0])
        );

        hulda_booth_rows #(.VALUE_BITS(COEFFICIENT_BITS), .DIGITS(7), .WIDTH(TAP_BITS), .SHIFT(0)) square_rows (
            .value    (square[m]),
            .one      (square_one),
            .two      (square_two),
            .negative (square_negative),
            .rows     (tap_rows[m][10:4])
        );

        // 4096 - dref = {2'b11, ~dref} + 1, with the +1 in the constant.
        assign tap_rows[m][11] = TAP_BITS'(m == 1 ? TAP_CONSTANT + (32'd1 << 16) : TAP_CONSTANT);
    end

    logic [TAP_BITS-1:0] reference_row;

    assign reference_row = TAP_BITS'({2'b11, ~pd_dref}) << 16;
    logic [TAP_BITS-1:0] tap3_sum, tap3_carry;             // T_3(n[k-1])
    logic [TAP_BITS-1:0] tap2_sum, tap2_carry;             // T_2(n[k-1]) + T_3(n[k-2])
    logic [TAP_BITS-1:0] tap3_sum_next, tap3_carry_next;
    logic [TAP_BITS-1:0] tap2_sum_next, tap2_carry_next;
    logic [TAP_BITS-1:0] scale_sum, scale_carry;
    logic [TAP_BITS-1:0] scale_total;

    hulda_compressor #(.ROWS(12), .WIDTH(TAP_BITS)) tap3_tree (
        .rows  (tap_rows[3]),
        .sum   (tap3_sum_next),
        .carry (tap3_carry_next)
    );

    hulda_compressor #(.ROWS(14), .WIDTH(TAP_BITS)) tap2_tree (
        .rows  ({tap_rows[2], tap3_sum, tap3_carry}),
        .sum   (tap2_sum_next),
        .carry (tap2_carry_next)
    );

    hulda_compressor #(.ROWS(15), .WIDTH(TAP_BITS)) scale_tree (
        .rows  ({tap_rows[1], tap2_sum, tap2_carry, reference_row}),
        .sum   (scale_sum),
        .carry (scale_carry)
    );

    hulda_adder #(.WIDTH(TAP_BITS)) scale_adder (
        .a     (scale_sum),
        .b     (scale_carry),
        .total (scale_total)
    );

    logic [SCALE_BITS-1:0] scale;              // S, units of 2^-14

    always_ff @(posedge clk_code or negedge reset_n) begin
        if (!reset_n) begin
            tap3_sum   <= '0;
            tap3_carry <= '0;
            tap2_sum   <= '0;
            tap2_carry <= '0;
            scale      <= '0;
        end else begin
            tap3_sum   <= tap3_sum_next;
            tap3_carry <= tap3_carry_next;
            tap2_sum   <= tap2_sum_next;
            tap2_carry <= tap2_carry_next;
            scale      <= scale_total[28:14];
        end
    end

    // STAGE 1: LEVEL SUM
    // Y = 256 n S + A_0 n^2 + B_0 floor(n^3 / 64) + 2^19, the last term
    // rounding y = Y / 2^20 to the nearest quarter LSB, in one tree.
    logic [18:0][LEVEL_BITS-1:0] level_rows;
    logic [LEVEL_BITS-1:0]       level_sum_next, level_carry_next;

    hulda_booth_rows #(.VALUE_BITS(SCALE_BITS + 1), .DIGITS(4), .WIDTH(LEVEL_BITS), .SHIFT(8)) scale_rows (
        .value    ({1'b0, scale}),
        .one      (code_one),
        .two      (code_two),
        .negative (code_negative),
        .rows     (level_rows[3:0])
    );

    hulda_booth_rows #(.VALUE_BITS(COEFFICIENT_BITS), .DIGITS(7), .WIDTH(LEVEL_BITS), .SHIFT(0)) linear_rows (
        .value    (linear[0]),
        .one      (square_one),
        .two      (square_two),
        .negative (square_negative),
        .rows     (level_rows[10:4])
    );

    hulda_booth_rows #(.VALUE_BITS(COEFFICIENT_BITS), .DIGITS(7), .WIDTH(LEVEL_BITS), .SHIFT(0)) square_rows (
        .value    (square[0]),
        .one      (cube_one),
        .two      (cube_two),
        .negative (cube_negative),
        .rows     (level_rows[17:11])
    );

    assign level_rows[18] = LEVEL_BITS'(hulda_sign_constant(SCALE_BITS + 2, 4, 8)
                                        + hulda_sign_constant(COEFFICIENT_BITS + 1, 7, 0)
                                        + hulda_sign_constant(COEFFICIENT_BITS + 1, 7, 0)
                                        + (32'd1 << 19));

    hulda_compressor #(.ROWS(19), .WIDTH(LEVEL_BITS)) level_tree (
        .rows  (level_rows),
        .sum   (level_sum_next),
        .carry (level_carry_next)
    );

    logic [LEVEL_BITS-1:0] level_sum, level_carry;
    logic [5:0]            code_level;
    logic                  bypass_level;

    always_ff @(posedge clk_code or negedge reset_n) begin
        if (!reset_n) begin
            level_sum    <= '0;
            level_carry  <= '0;
            code_level   <= '0;
            bypass_level <= 1'b0;
        end else begin
            level_sum    <= level_sum_next;
            level_carry  <= level_carry_next;
            code_level   <= code_now;
            bypass_level <= bypass_now;
        end
    end

    // STAGE 2: ROUND, CLAMP AND DECODE
    logic [LEVEL_BITS-1:0] level_total;
    logic signed [9:0]     rounded;            // y before the clamp, -64 to 523
    logic [7:0]            full_level;         // 4 n
    logic [7:0]            level;

    hulda_adder #(.WIDTH(LEVEL_BITS)) level_adder (
        .a     (level_sum),
        .b     (level_carry),
        .total (level_total)
    );

    assign rounded    = level_total[29:20];
    assign full_level = {code_level, 2'b00};

    always_comb begin
        if (bypass_level || rounded > $signed({2'b00, full_level}))
            level = full_level;
        else if (rounded < 0)
            level = '0;
        else
            level = rounded[7:0];
    end

    // Cell i is on when y[7:5] > i / 8, or y[7:5] = i / 8 and y[4:2] > i % 8.
    logic [7:0]  high_above;
    logic [7:0]  high_equal;
    logic [7:0]  low_above;
    logic [62:0] cell_next;

    always_comb begin
        for (int i = 0; i < 8; i++) begin
            high_above[i] = level[7:5] > 3'(i);
            high_equal[i] = level[7:5] == 3'(i);
            low_above[i]  = level[4:2] > 3'(i);
        end
        for (int i = 0; i < 63; i++)
            cell_next[i] = high_above[i/8] || high_equal[i/8] && low_above[i%8];
    end

    always_ff @(posedge clk_code or negedge reset_n) begin
        if (!reset_n) begin
            cell_en    <= '0;
            half_en    <= 1'b0;
            quarter_en <= 1'b0;
        end else begin
            cell_en    <= cell_next;
            half_en    <= level[1];
            quarter_en <= level[0];
        end
    end

endmodule

// Squares and cubes over 64 of a 6-bit code, as constant tables.
module hulda_power_table (
    input  logic [5:0]  code,
    output logic [11:0] square,                // n^2
    output logic [11:0] cube                   // floor(n^3 / 64)
);

    always_comb begin
        square = '0;
        cube   = '0;
        for (int n = 0; n < 64; n++)
            if (code == 6'(n)) begin
                square = 12'(n * n);
                cube   = 12'(n * n * n / 64);
            end
    end

endmodule

// Radix-4 Booth digits of a value, as one-hot magnitude and sign.
module hulda_booth_encoder #(
    parameter int BITS = 6,
    parameter bit SIGNED = 0,
    localparam int DIGITS = SIGNED ? BITS / 2 : BITS / 2 + 1
) (
    input  logic [BITS-1:0]   value,
    output logic [DIGITS-1:0] one,             // |digit| = 1
    output logic [DIGITS-1:0] two,             // |digit| = 2
    output logic [DIGITS-1:0] negative
);

    // An unsigned value takes one more digit, whose top bits are zero.
    logic [2*DIGITS:0] extended;

    if (SIGNED) begin : signed_value
        assign extended = {value, 1'b0};
    end else begin : unsigned_value
        assign extended = {2'b00, value, 1'b0};
    end

    always_comb begin
        for (int i = 0; i < DIGITS; i++) begin
            one[i]      = extended[2*i+1] ^ extended[2*i];
            two[i]      = extended[2*i+2] ? !extended[2*i+1] && !extended[2*i]
                                          : extended[2*i+1] && extended[2*i];
            negative[i] = extended[2*i+2] && !(extended[2*i+1] && extended[2*i]);
        end
    end

endmodule

// Rows of a signed value times Booth digits, shifted.
module hulda_booth_rows #(
    parameter int VALUE_BITS = 15,
    parameter int DIGITS = 4,
    parameter int WIDTH = 29,
    parameter int SHIFT = 0
) (
    input  logic [VALUE_BITS-1:0]         value,
    input  logic [DIGITS-1:0]             one,
    input  logic [DIGITS-1:0]             two,
    input  logic [DIGITS-1:0]             negative,
    output logic [DIGITS-1:0][WIDTH-1:0]  rows
);

    // Each multiple has VALUE_BITS + 1 bits, and its sign bit is inverted.
    // The tree's constant row holds -2^top for every row (sign_constant),
    // which together make the sign extension without the extended bits. A
    // negative row is the inverted multiple, and its +1 sits in the next
    // row below that row's own shift. The last digit of an unsigned
    // multiplier is never negative.
    localparam int BITS = VALUE_BITS + 1;

    always_comb begin
        logic [BITS-1:0] single;
        logic [BITS-1:0] multiple;

        single = BITS'($signed(value));
        for (int i = 0; i < DIGITS; i++) begin
            multiple = one[i] ? single : two[i] ? single << 1 : '0;
            if (negative[i])
                multiple = ~multiple;
            multiple[BITS-1] = !multiple[BITS-1];
            rows[i] = WIDTH'(multiple) << (SHIFT + 2 * i);
            if (i > 0)
                rows[i] = rows[i] | WIDTH'(negative[i-1]) << (SHIFT + 2 * i - 2);
        end
    end

endmodule

// Signed product of two signed operands by radix-4 Booth rows.
module hulda_product
    import hulda_rows::*;
#(
    parameter int WIDTH = 12
) (
    input  logic [WIDTH-1:0]   multiplicand,
    input  logic [WIDTH-1:0]   multiplier,
    output logic [2*WIDTH-1:0] product
);

    localparam int DIGITS = WIDTH / 2;

    logic [DIGITS-1:0]                 one, two, negative;
    logic [DIGITS:0][2*WIDTH-1:0]      rows;
    logic [2*WIDTH-1:0]                sum, carry;

    hulda_booth_encoder #(.BITS(WIDTH), .SIGNED(1)) digits (
        .value (multiplier), .one (one), .two (two), .negative (negative)
    );

    hulda_booth_rows #(.VALUE_BITS(WIDTH), .DIGITS(DIGITS), .WIDTH(2 * WIDTH), .SHIFT(0)) product_rows (
        .value    (multiplicand),
        .one      (one),
        .two      (two),
        .negative (negative),
        .rows     (rows[DIGITS-1:0])
    );

    // The top digit of a signed multiplier can be negative, so its +1 sits
    // in the constant row, below the constant's lowest bit.
    assign rows[DIGITS] = (2*WIDTH)'(hulda_sign_constant(WIDTH + 1, DIGITS, 0))
                        | (2*WIDTH)'(negative[DIGITS-1]) << (2 * DIGITS - 2);

    hulda_compressor #(.ROWS(DIGITS + 1), .WIDTH(2 * WIDTH)) tree (
        .rows  (rows),
        .sum   (sum),
        .carry (carry)
    );

    hulda_adder #(.WIDTH(2 * WIDTH)) adder (
        .a     (sum),
        .b     (carry),
        .total (product)
    );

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
