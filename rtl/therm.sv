// therm: the modulation state, a registered thermometer of 189 lines (design review R6, R7).
//
// th[i] drives DAC unit i of both paths; the code is the number of ones. The state is the
// thermometer itself, with no binary register and no decoder in front of it, so no carry
// can pulse a line: on a strobe with up, th takes {th[187:0], 1} (for a thermometer this
// sets th[code] and nothing else); with dn, {0, th[188:1]} (clears th[code-1]). Each line's
// next value is made from itself, its two neighbours and the controls, so at most one line
// moves a strobe. Up is refused when th[188] is set (code 189) and dn when th[0] is clear
// (code 0): it saturates at 0 and 189 and never wraps.
// code, the count of ones, is kept beside it in an 8-bit register that moves with it; it
// is read by the loop and the host, and never drives a line.
// clr (the bring-up's BIAS_LOST and idle states) clears every line on the next edge, before
// any step. Reset: rst_n clears every line and code with no clock (asynchronous); its release
// is expected synchronous to clk.
module therm (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         stb,      // the 1 MHz tick
    input  logic         up,       // one step up on this strobe
    input  logic         dn,       // one step down on this strobe (up and dn together: no step)
    input  logic         clr,      // clear every line on this edge (wins over a step)
    output logic [188:0] th,
    output logic [7:0]   code
);
    localparam int N = 189;

    logic go_up, go_dn;
    assign go_up = stb && up && !dn && !th[N-1];
    assign go_dn = stb && dn && !up && th[0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            th   <= '0;
            code <= '0;
        end else if (clr) begin
            th   <= '0;
            code <= '0;
        end else if (go_up) begin
            th   <= {th[N-2:0], 1'b1};
            code <= code + 8'd1;
        end else if (go_dn) begin
            th   <= {1'b0, th[N-1:1]};
            code <= code - 8'd1;
        end
    end
endmodule
