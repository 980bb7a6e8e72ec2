// bringup: the lane's start-up and shut-down sequencer (the plan, section Logic; design
// review R7 and R15).
//
//   OFF -> BIAS   enable set, neither BIAS_TIMEOUT nor BIAS_LOST pending, and bias_ok seen low
//                 (a bias block just turned off has answered before it is started again, so
//                 a bias_ok left over from the last run never passes for the new one); bias_en
//                 rises.
//   BIAS -> DATA  bias_ok seen high (after its two-flop synchroniser); if it is not seen within
//                 4 us of bias_en rising (400 clk100 cycles; the bias block needs <= 1 us at
//                 every corner), FAULT with BIAS_TIMEOUT.
//   DATA -> DRIVE the word path runs (data_en to prbs_gen) for 20 clk100 cycles: >= 16 valid
//                 word32 (32 word16) leave the gearbox before drv_en rises, so the serializer is
//                 framed; drv_en rises on the edge into DRIVE.
//   DRIVE -> RAMP after 4 us (400 cycles; vb charges from 0 V in about 1 us at ss).
//   RAMP -> RUN   the loop (modloop) moves the thermometer one code a tick from 0; RUN once the
//                 code first reaches the goal. In RUN the loop goes on tracking.
//   disable       (enable cleared, any state from BIAS to RUN): DOWN ramps to 0 one code a tick;
//                 at code 0, STOP takes drv_en low; on the next tick OFF takes bias_en low.
//   BIAS_LOST     bias_ok seen low in DATA, DRIVE, RAMP, RUN or DOWN (the plan watches from DRIVE
//                 on; DATA and DOWN are watched as well so that drv_en never rises, or stays
//                 high, with no reference): FAULT, with drv_en low and every th line cleared
//                 on that same edge, and bias_en low. The DAC has lost its reference, so no ramp
//                 can be trusted (R15).
//   FAULT -> OFF  once the host has cleared BIAS_TIMEOUT and BIAS_LOST; a restart then goes
//                 through BIAS, DATA, DRIVE and RAMP again.
// A lost bias is checked before a disable, so the two in one cycle still cut drv_en at once.
//
// bias_en, drv_en and data_en are flop outputs, made from the next state. run, to_zero, clr,
// set_timeout and set_lost are decoded from flops (the state and the synchronised bias_ok)
// only. Reset: rst_n asserts asynchronously (state OFF, bias_en = drv_en = 0); its release is
// expected synchronous to clk. bias_ok is asynchronous to clk (a comparator): it enters
// through two flops and nowhere else.
module bringup (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       stb,          // the 1 MHz tick
    input  logic       enable,       // CTRL.enable
    input  logic       fault_hold,   // BIAS_TIMEOUT or BIAS_LOST pending in FLAGS
    input  logic       bias_ok,      // from the bias block, asynchronous
    input  logic [7:0] code,         // therm's count
    input  logic       at_goal,      // modloop: code equals its goal
    output logic       bias_en,
    output logic       drv_en,
    output logic       data_en,      // prbs_gen runs
    output logic       run,          // modloop moves therm toward its goal
    output logic       to_zero,      // modloop moves therm toward 0
    output logic       clr,          // therm clears every line on this edge
    output logic       set_timeout,  // sets BIAS_TIMEOUT on this edge
    output logic       set_lost,     // sets BIAS_LOST on this edge
    output logic       bias_ok_s,    // bias_ok after the synchroniser
    output logic [3:0] state
);
    typedef enum logic [3:0] {
        OFF   = 4'd0,
        BIAS  = 4'd1,
        DATA  = 4'd2,
        DRIVE = 4'd3,
        RAMP  = 4'd4,
        RUN   = 4'd5,
        DOWN  = 4'd6,
        STOP  = 4'd7,
        FAULT = 4'd8
    } state_t;

    localparam logic [8:0] T_BIAS  = 9'd399;   // 400 cycles: 4 us at 100 MHz
    localparam logic [8:0] T_DATA  = 9'd19;    // 20 cycles of word path before drv_en
    localparam logic [8:0] T_DRIVE = 9'd399;   // 4 us with drv_en high before the ramp

    state_t     st, nx;
    logic [8:0] timer;                         // cycles in the present state, saturating
    logic       ok_meta;

    // bias_ok synchroniser (two flops).
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ok_meta   <= 1'b0;
            bias_ok_s <= 1'b0;
        end else begin
            ok_meta   <= bias_ok;
            bias_ok_s <= ok_meta;
        end
    end

    logic watched;                             // states in which bias_ok must stay high
    assign watched  = (st == DATA) || (st == DRIVE) || (st == RAMP) || (st == RUN) || (st == DOWN);
    assign set_lost = watched && !bias_ok_s;
    assign set_timeout = (st == BIAS) && enable && !bias_ok_s && (timer == T_BIAS);

    always_comb begin
        nx = st;
        case (st)
            OFF:   if (enable && !fault_hold && !bias_ok_s) nx = BIAS;
            BIAS:  if (!enable)               nx = DOWN;
                   else if (bias_ok_s)        nx = DATA;
                   else if (timer == T_BIAS)  nx = FAULT;
            DATA:  if (set_lost)              nx = FAULT;
                   else if (!enable)          nx = DOWN;
                   else if (timer == T_DATA)  nx = DRIVE;
            DRIVE: if (set_lost)              nx = FAULT;
                   else if (!enable)          nx = DOWN;
                   else if (timer == T_DRIVE) nx = RAMP;
            RAMP:  if (set_lost)              nx = FAULT;
                   else if (!enable)          nx = DOWN;
                   else if (at_goal)          nx = RUN;
            RUN:   if (set_lost)              nx = FAULT;
                   else if (!enable)          nx = DOWN;
            DOWN:  if (set_lost)              nx = FAULT;
                   else if (code == 8'd0)     nx = STOP;
            STOP:  if (stb)                   nx = OFF;
            FAULT: if (!fault_hold)           nx = OFF;
            default:                          nx = OFF;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st      <= OFF;
            timer   <= '0;
            bias_en <= 1'b0;
            drv_en  <= 1'b0;
            data_en <= 1'b0;
        end else begin
            st      <= nx;
            timer   <= (nx != st) ? '0 : (timer == '1 ? timer : timer + 9'd1);
            bias_en <= (nx == BIAS) || (nx == DATA) || (nx == DRIVE) || (nx == RAMP) ||
                       (nx == RUN) || (nx == DOWN) || (nx == STOP);
            drv_en  <= (nx == DRIVE) || (nx == RAMP) || (nx == RUN) || (nx == DOWN);
            data_en <= (nx == DATA) || (nx == DRIVE) || (nx == RAMP) || (nx == RUN) ||
                       (nx == DOWN) || (nx == STOP);
        end
    end

    assign run     = (st == RAMP) || (st == RUN);
    assign to_zero = (st == DOWN);
    assign clr     = set_lost || (st == OFF) || (st == FAULT);
    assign state   = st;
endmodule
