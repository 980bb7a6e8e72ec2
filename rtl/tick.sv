// tick: the 1 MHz strobe of the modulation loop, clk100 / 100.
//
// stb is high for one clk100 cycle in every 100; it is a flop output, so every step of
// the thermometer (therm) and every move of the loop (modloop) starts from a register.
// The first strobe comes 100 cycles after reset is released. The rate is fixed here and
// nowhere else: the plan's one code a microsecond (one code a tick) rests on it.
// Reset: rst_n asserts asynchronously; its release is expected synchronous to clk.
module tick (
    input  logic clk,
    input  logic rst_n,
    output logic stb
);
    localparam int unsigned DIV = 100;              // clk100 cycles a tick: 1 MHz

    logic [6:0] cnt;                                // 0 .. DIV-1

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cnt <= '0;
            stb <= 1'b0;
        end else begin
            cnt <= (cnt == 7'(DIV - 1)) ? '0 : cnt + 7'd1;
            stb <= (cnt == 7'(DIV - 1));
        end
    end
endmodule
