// -----------------------------------------------------------------------------------------------
// interp.sv: temperature table lookup and interpolation
// -----------------------------------------------------------------------------------------------
module interp (
    input  logic              clk,
    input  logic              rst_n,        // asynchronous assert, release synchronous to clk
    input  logic signed [11:0] temp,        // TEMP, 1/8 C
    input  logic [33*12-1:0]  table_q,      // entry k (-40 + 4k C) at [12k +: 12], Q8.4
    output logic [8:0]        value,        // nearest whole value, 5 edges after temp or table
    output logic              temp_range    // TEMP outside -40.0 .. 85.0 C, 1 edge after temp
);
    localparam logic signed [11:0] T_LO = -12'sd320;   // -40.0 C in 1/8 C
    localparam logic signed [11:0] T_HI = 12'sd680;    //  85.0 C, itself in range

    // S1: clamp and split
    // 85.0 C gives k = 31, f = 8, so entry 32 (88 C) is the upper point and no index wraps.
    logic signed [11:0] tc;
    logic [9:0]         off;
    always_comb begin
        if (temp < T_LO)      tc = T_LO;
        else if (temp > T_HI) tc = T_HI;
        else                  tc = temp;
        off = 10'(tc - T_LO);                            // 0 .. 1000, k = off / 32, f = off mod 32
    end

    logic [31:0] sel1;                                   // one-hot of k (k <= 31)
    logic [4:0]  f1, f2, f3;
    logic [11:0] lo, hi;                                 // entries k and k + 1
    logic [11:0] lo2, hi2;
    logic [11:0] a3, a4;
    logic signed [12:0] d3;                              // table[k+1] - table[k]
    logic signed [18:0] p4;                              // d * f, |d * f| <= 4095 * 31
    /* verilator lint_off UNUSEDSIGNAL */     // s5[8:0]: the fraction that the rounding drops
    logic signed [18:0] s5;                              // 32 a + p + 256 in 1/512 code
    /* verilator lint_on UNUSEDSIGNAL */

    // entries k and k + 1, an AND-OR of the 32 candidates each
    always_comb begin
        lo = '0;
        hi = '0;
        for (int i = 0; i < 32; i++) begin
            lo = lo | ({12{sel1[i]}} & table_q[12 * i +: 12]);
            hi = hi | ({12{sel1[i]}} & table_q[12 * (i + 1) +: 12]);
        end
    end
    assign s5 = p4 + $signed({2'b0, a4, 5'd0}) + 19'sd256;

    // pipeline
    // One step a stage, the one-hot select and a single 13 x 6-bit product let the routed logic
    // meet 100 MHz at the slow corner (ss, 1.60 V, -40 C). The entries' 32-way AND-OR and their
    // difference take a stage each, because together they missed by 2.2 ns there.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sel1       <= 32'd1;                         // k = 0
            f1         <= '0;
            temp_range <= 1'b0;
            lo2        <= '0;
            hi2        <= '0;
            f2         <= '0;
            a3         <= '0;
            d3         <= '0;
            f3         <= '0;
            p4         <= '0;
            a4         <= '0;
            value      <= '0;
        end else begin
            // S1
            sel1       <= 32'd1 << off[9:5];
            f1         <= off[4:0];
            temp_range <= (temp < T_LO) || (temp > T_HI);
            // S2: entries k and k + 1
            lo2 <= lo;
            hi2 <= hi;
            f2  <= f1;
            // S3: a = table[k], d = table[k+1] - table[k]
            a3 <= lo2;
            d3 <= $signed({1'b0, hi2}) - $signed({1'b0, lo2});
            f3 <= f2;
            // S4: p = d * f
            p4 <= d3 * $signed({1'b0, f3});
            a4 <= a3;
            // S5: nearest value, halves up
            value <= s5[17:9];
        end
    end
endmodule
