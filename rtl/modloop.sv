// modloop: the modulation loop (the plan, section Logic; design review R5).
//
// Goal. With loop_en, the temperature (TEMP: 1/8 C, signed 12 bits, written by the module
// monitor) indexes the 33-entry table at -40 + 4k C (k = 0..32, up to 88 C); without it the
// goal is the host's manual code. Table entries are unsigned Q8.4: code x 16 (12 bits).
//   S1  t clamped to -40.0 .. 85.0 C (-320 .. 680 eighths); out of range sets temp_range
//       (85.0 C itself is in range). o = t + 320 (0 .. 1000): k = o / 32, f = o mod 32;
//       k is kept as a one-hot select of 32 lines. 85.0 C gives k = 31, f = 8: entry 32
//       (88 C) is the upper point, so no index wraps.
//   S2  a = table[k], d = table[k+1] - table[k] (signed, 13 bits).
//   S3  p = d * f (signed, 13 x 6 bits).
//   S4  r = (32 a + p + 256) >> 9, where 32 a + p = a * (32 - f) + table[k+1] * f in 1/512
//       code (0 .. 131040): rounded to the nearest code (halves up), 0 .. 256.
//   S5  request = loop_en ? r : man_code; above 189 it gives goal 189 and code_sat.
// Each stage is a register, so no path holds more than one of the steps above; the goal
// follows a TEMP write 5 cycles later, against a 1 us tick. The one-hot select, the difference
// in S2 and the one product in S3 (not two 12 x 6-bit ones, whose sum S3 used to take) let the
// routed logic meet 100 MHz at the cells' slow corner (ss, 1.60 V, -40 C; the logic's flow).
//
// Moves. run (RAMP, RUN): up when code < goal, dn when code > goal; to_zero (DOWN): dn while
// code > 0. therm takes them on the tick strobe, one code a tick. at_goal = (code == goal).
// temp_range and code_sat are levels from flops; the register block makes them sticky.
// Reset: rst_n asserts asynchronously; its release is expected synchronous to clk.
module modloop (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              run,
    input  logic              to_zero,
    input  logic              loop_en,
    input  logic [7:0]        man_code,
    input  logic signed [11:0] temp,
    input  logic [33*12-1:0]  table_q,     // entry k at [12k +: 12], Q8.4
    input  logic [7:0]        code,        // therm's count
    output logic              up,
    output logic              dn,
    output logic [7:0]        goal,
    output logic              at_goal,
    output logic              temp_range,
    output logic              code_sat
);
    localparam logic signed [11:0] T_LO = -12'sd320;   // -40.0 C in 1/8 C
    localparam logic signed [11:0] T_HI = 12'sd680;    //  85.0 C
    localparam logic [8:0]         CODE_MAX = 9'd189;

    // S1: clamp and split.
    logic signed [11:0] tc;
    logic [9:0]         off;
    always_comb begin
        if (temp < T_LO)      tc = T_LO;
        else if (temp > T_HI) tc = T_HI;
        else                  tc = temp;
        off = 10'(tc - T_LO);                            // 0 .. 1000
    end

    logic [31:0] sel1;                                   // one-hot of k (k <= 31)
    logic [4:0]  f1, f2;
    logic [11:0] lo, hi;                                 // entries k and k + 1
    logic [11:0] a2, a3;
    logic signed [12:0] d2;                              // table[k+1] - table[k]
    logic signed [18:0] p3;                              // d * f, |d * f| <= 4095 * 31
    /* verilator lint_off UNUSEDSIGNAL */     // s4[8:0]: the fraction that the rounding drops
    logic signed [18:0] s4;                              // 256 .. 131296
    /* verilator lint_on UNUSEDSIGNAL */
    logic [8:0]  r4;

    // Entries k and k + 1 by the one-hot select: an AND-OR of the 32 candidates each.
    always_comb begin
        lo = '0;
        hi = '0;
        for (int i = 0; i < 32; i++) begin
            lo = lo | ({12{sel1[i]}} & table_q[12 * i +: 12]);
            hi = hi | ({12{sel1[i]}} & table_q[12 * (i + 1) +: 12]);
        end
    end
    assign s4 = p3 + $signed({2'b0, a3, 5'd0}) + 19'sd256;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sel1       <= 32'd1;                         // k = 0, as a zero index was
            f1         <= '0;
            temp_range <= 1'b0;
            a2         <= '0;
            d2         <= '0;
            f2         <= '0;
            p3         <= '0;
            a3         <= '0;
            r4         <= '0;
            goal       <= '0;
            code_sat   <= 1'b0;
        end else begin
            // S1
            sel1       <= 32'd1 << off[9:5];
            f1         <= off[4:0];
            temp_range <= (temp < T_LO) || (temp > T_HI);
            // S2
            a2 <= lo;
            d2 <= $signed({1'b0, hi}) - $signed({1'b0, lo});
            f2 <= f1;
            // S3
            p3 <= d2 * $signed({1'b0, f2});
            a3 <= a2;
            // S4
            r4 <= s4[17:9];
            // S5
            if (loop_en) begin
                code_sat <= (r4 > CODE_MAX);
                goal     <= (r4 > CODE_MAX) ? 8'(CODE_MAX) : r4[7:0];
            end else begin
                code_sat <= ({1'b0, man_code} > CODE_MAX);
                goal     <= ({1'b0, man_code} > CODE_MAX) ? 8'(CODE_MAX) : man_code;
            end
        end
    end

    assign at_goal = (code == goal);
    assign up = run && !to_zero && (code < goal);
    assign dn = (run && !to_zero && (code > goal)) || (to_zero && (code != 8'd0));
endmodule
