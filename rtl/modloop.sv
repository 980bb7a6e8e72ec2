// modloop: the modulation loop (the plan, section Logic; design review R5).
//
// Goal. With loop_en, the temperature (TEMP: 1/8 C, signed 12 bits, written by the module
// monitor) indexes the 33-entry table at -40 + 4k C (k = 0..32, up to 88 C); without it the
// goal is the host's manual code. Table entries are unsigned Q8.4: code x 16 (12 bits).
//   S1  t clamped to -40.0 .. 85.0 C (-320 .. 680 eighths); out of range sets temp_range
//       (85.0 C itself is in range). o = t + 320 (0 .. 1000): k = o / 32, f = o mod 32.
//       85.0 C gives k = 31, f = 8: entry 32 (88 C) is the upper point, so no index wraps.
//   S2  a = table[k], b = table[k+1].
//   S3  s = a * (32 - f) + b * f, in 1/512 code (both products unsigned, 12 x 6 bits).
//   S4  r = (s + 256) >> 9: rounded to the nearest code (halves up), 0 .. 256.
//   S5  request = loop_en ? r : man_code; above 189 it gives goal 189 and code_sat.
// Each stage is a register, so no path holds more than one of the steps above; the goal
// follows a TEMP write 5 cycles later, against a 1 us tick.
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

    logic [4:0]  k1, f1, f2;
    logic [5:0]  k1p;                                    // k1 + 1, 1 .. 32
    logic [11:0] a2, b2;
    logic [16:0] s3;
    /* verilator lint_off UNUSEDSIGNAL */     // s3r[8:0]: the fraction that the rounding drops
    logic [17:0] s3r;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [8:0]  r4;
    logic [11:0] tab [33];

    for (genvar i = 0; i < 33; i++) begin : g_tab
        assign tab[i] = table_q[12 * i +: 12];
    end
    assign k1p = {1'b0, k1} + 6'd1;
    assign s3r = {1'b0, s3} + 18'd256;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            k1         <= '0;
            f1         <= '0;
            temp_range <= 1'b0;
            a2         <= '0;
            b2         <= '0;
            f2         <= '0;
            s3         <= '0;
            r4         <= '0;
            goal       <= '0;
            code_sat   <= 1'b0;
        end else begin
            // S1
            k1         <= off[9:5];
            f1         <= off[4:0];
            temp_range <= (temp < T_LO) || (temp > T_HI);
            // S2 (k1 <= 31, so k1 + 1 <= 32)
            a2 <= tab[{1'b0, k1}];
            b2 <= tab[k1p];
            f2 <= f1;
            // S3
            s3 <= {5'd0, a2} * {11'd0, 6'd32 - {1'b0, f2}} + {5'd0, b2} * {12'd0, f2};
            // S4
            r4 <= s3r[17:9];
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
