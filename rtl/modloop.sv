// -----------------------------------------------------------------------------------------------
// modloop.sv: modulation goal from the temperature table
// -----------------------------------------------------------------------------------------------
module modloop (
    input  logic              clk,
    input  logic              rst_n,        // asynchronous assert, release synchronous to clk
    input  logic              run,          // RAMP, RUN: move toward the goal
    input  logic              to_zero,      // DOWN: move toward 0
    input  logic              loop_en,      // goal from the table, else man_code
    input  logic [7:0]        man_code,
    input  logic signed [11:0] temp,        // TEMP, 1/8 C
    input  logic [33*12-1:0]  table_q,      // entry k (-40 + 4k C) at [12k +: 12], Q8.4
    input  logic [7:0]        code,         // therm count
    output logic              up,
    output logic              dn,
    input  logic [7:0]        cap,          // the bias loop's clamp for this tick
    output logic [7:0]        goal,         // 6 cycles after a TEMP write
    output logic              at_goal,      // code at the goal, or at the clamp below it
    output logic              clamped,      // the clamp holds the code below the goal
    output logic              temp_range,   // level, made sticky in regs
    output logic              code_sat      // level, made sticky in regs
);
    localparam logic [8:0] CODE_MAX = 9'd189;

    // S1 to S5: the table at TEMP
    logic [8:0] r4;
    interp u_interp (.clk, .rst_n, .temp, .table_q, .value(r4), .temp_range);

    // S6: request, saturated at 189
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            goal     <= '0;
            code_sat <= 1'b0;
        end else if (loop_en) begin
            code_sat <= (r4 > CODE_MAX);
            goal     <= (r4 > CODE_MAX) ? 8'(CODE_MAX) : r4[7:0];
        end else begin
            code_sat <= ({1'b0, man_code} > CODE_MAX);
            goal     <= ({1'b0, man_code} > CODE_MAX) ? 8'(CODE_MAX) : man_code;
        end
    end

    // goal under the bias loop's clamp
    // The target is registered, to keep the clamp's mux and compare off therm's step path. It
    // lags goal and cap by a cycle, and the tick is 100 cycles.
    logic [7:0] target;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) target <= '0;
        else        target <= (goal > cap) ? cap : goal;
    end
    assign clamped = run && !to_zero && (goal > cap);

    // moves, taken by therm on the tick
    assign at_goal = (code == target);
    assign up = run && !to_zero && (code < target);
    assign dn = (run && !to_zero && (code > target)) || (to_zero && (code != 8'd0));
endmodule
