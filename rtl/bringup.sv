// -----------------------------------------------------------------------------------------------
// bringup.sv: lane start-up and shut-down sequencer
// -----------------------------------------------------------------------------------------------
module bringup (
    input  logic       clk,
    input  logic       rst_n,        // asynchronous assert, release synchronous to clk
    input  logic       stb,          // 1 MHz tick
    input  logic       enable,       // CTRL.enable
    input  logic       fault_hold,   // a fault's flag pending in FLAGS
    input  logic       bias_ok,      // from the bias block, asynchronous
    input  logic [7:0] code,         // therm count
    input  logic       at_goal,      // modloop code equals its goal
    input  logic       locked,       // apcloop: APC may pass to DATA
    input  logic       apc_fault,    // apcloop: APC_TIMEOUT or LASER_FAULT due on this edge
    output logic       bias_en,
    output logic       drv_en,
    output logic       bias_on,      // bias_dac's units may conduct
    output logic       bias_on_d,    // bias_on on the next edge
    output logic       apc_on,       // md_sense runs
    output logic       apc,          // state APC
    output logic       track,        // DATA to RUN: the bias loop follows mon_hi
    output logic       idle,         // OFF or FAULT: the bias loop's settings may change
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
        FAULT = 4'd8,
        APC   = 4'd9                             // between BIAS and DATA; numbered last
    } state_t;

    // state times in clk cycles
    localparam logic [8:0] T_BIAS  = 9'd399;   // 4 us, the bias block needs 1 us at most
    localparam logic [8:0] T_DATA  = 9'd19;    // 20 cycles, 16 words out before drv_en
    localparam logic [8:0] T_DRIVE = 9'd399;   // 4 us, vb charges in about 1 us at ss

    state_t     st, nx;
    logic [8:0] timer;                         // cycles in the present state, saturating
    logic       ok_meta;

    // bias_ok synchroniser
    // bias_ok comes from a comparator, asynchronous to clk, and enters through these flops only.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ok_meta   <= 1'b0;
            bias_ok_s <= 1'b0;
        end else begin
            ok_meta   <= bias_ok;
            bias_ok_s <= ok_meta;
        end
    end

    // bias watch
    // DATA and DOWN are watched too, so that drv_en never rises or stays high with no reference.
    logic watched;                             // states in which bias_ok must stay high
    assign watched  = (st == APC) || (st == DATA) || (st == DRIVE) || (st == RAMP) || (st == RUN) ||
                      (st == DOWN);
    assign set_lost = watched && !bias_ok_s;
    assign set_timeout = (st == BIAS) && enable && !bias_ok_s && (timer == T_BIAS);

    // next state
    // OFF waits for bias_ok low, so that a bias_ok left over from the last run never passes for
    // the new one. A fault is checked before a disable, so both in one cycle still cut drv_en and
    // bias_on at once.
    always_comb begin
        nx = st;
        case (st)
            OFF:   if (enable && !fault_hold && !bias_ok_s) nx = BIAS;
            BIAS:  if (!enable)               nx = DOWN;
                   else if (bias_ok_s)        nx = APC;
                   else if (timer == T_BIAS)  nx = FAULT;
            APC:   if (set_lost || apc_fault) nx = FAULT;
                   else if (!enable)          nx = DOWN;
                   else if (locked)           nx = DATA;
            DATA:  if (set_lost || apc_fault) nx = FAULT;
                   else if (!enable)          nx = DOWN;
                   else if (timer == T_DATA)  nx = DRIVE;
            DRIVE: if (set_lost || apc_fault) nx = FAULT;
                   else if (!enable)          nx = DOWN;
                   else if (timer == T_DRIVE) nx = RAMP;
            RAMP:  if (set_lost || apc_fault) nx = FAULT;
                   else if (!enable)          nx = DOWN;
                   else if (at_goal)          nx = RUN;
            RUN:   if (set_lost || apc_fault) nx = FAULT;
                   else if (!enable)          nx = DOWN;
            DOWN:  if (set_lost)              nx = FAULT;
                   else if (code == 8'd0)     nx = STOP;
            STOP:  if (stb)                   nx = OFF;
            FAULT: if (!fault_hold)           nx = OFF;
            default:                          nx = OFF;
        endcase
    end

    // state, timer and enables from the next state
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st      <= OFF;
            timer   <= '0;
            bias_en <= 1'b0;
            drv_en  <= 1'b0;
            data_en <= 1'b0;
            bias_on <= 1'b0;
            apc_on  <= 1'b0;
        end else begin
            st      <= nx;
            timer   <= (nx != st) ? '0 : (timer == '1 ? timer : timer + 9'd1);
            bias_en <= (nx == BIAS) || (nx == APC) || (nx == DATA) || (nx == DRIVE) ||
                       (nx == RAMP) || (nx == RUN) || (nx == DOWN) || (nx == STOP);
            drv_en  <= (nx == DRIVE) || (nx == RAMP) || (nx == RUN) || (nx == DOWN);
            data_en <= (nx == DATA) || (nx == DRIVE) || (nx == RAMP) || (nx == RUN) ||
                       (nx == DOWN) || (nx == STOP);
            bias_on <= bias_on_d;
            apc_on  <= (nx == BIAS) || (nx == APC) || (nx == DATA) || (nx == DRIVE) ||
                       (nx == RAMP) || (nx == RUN) || ((nx == DOWN) && apc_on);
        end
    end

    // bias_on
    // A disable in BIAS passes through DOWN with the laser still dark, so DOWN keeps bias_on only
    // where it was already high.
    assign bias_on_d = (nx == APC) || (nx == DATA) || (nx == DRIVE) || (nx == RAMP) ||
                       (nx == RUN) || ((nx == DOWN) && bias_on);

    // loop and thermometer controls
    // Every fault clears every th line on the edge that cuts drv_en and bias_on, because with no
    // reference in the DAC, or no light seen, no ramp can be trusted.
    assign run     = (st == RAMP) || (st == RUN);
    assign to_zero = (st == DOWN);
    assign clr     = (nx == FAULT) || (st == OFF) || (st == FAULT);
    assign apc     = (st == APC);
    assign track   = (st == DATA) || (st == DRIVE) || (st == RAMP) || (st == RUN);
    assign idle    = (st == OFF) || (st == FAULT);
    assign state   = st;
endmodule
