// -----------------------------------------------------------------------------------------------
// regs.sv: host register block
// -----------------------------------------------------------------------------------------------
module regs (
    input  logic              clk,
    input  logic              rst_n,        // asynchronous assert, release synchronous to clk
    // host bus
    input  logic [7:0]        reg_addr,
    input  logic [15:0]       reg_wdata,
    input  logic              reg_we,
    input  logic              reg_re,
    output logic [15:0]       reg_rdata,    // loaded on a read, held until the next
    // fields
    output logic              enable,
    output logic [1:0]        prbs_sel,
    output logic              loop_en,
    output logic              chk_en,
    output logic [7:0]        man_code,
    output logic signed [11:0] temp,
    output logic [33*12-1:0]  table_q,      // TABLE_INIT after reset
    output logic              open_loop,    // APC_CTRL.open_loop
    output logic [7:0]        bias_init,
    output logic [7:0]        bias_min,
    output logic [7:0]        bias_max,
    output logic [33*12-1:0]  apc_table_q,  // APC_TABLE0..32, flat at 113 after reset
    input  logic              limits_lock,  // the bias loop runs: APC_CTRL and limits read-only
    // status
    input  logic [7:0]        code,
    input  logic [7:0]        goal,
    input  logic [3:0]        state,
    input  logic              bias_en,
    input  logic              drv_en,
    input  logic              bias_ok_s,
    input  logic              chk_locked,
    input  logic              bias_on,
    input  logic              apc_on,
    input  logic              mon_s,
    input  logic [7:0]        bias_code,
    input  logic [7:0]        s_code,
    input  logic [31:0]       chk_err,      // prbs_chk counters, 0 without it
    input  logic [31:0]       chk_bits,
    // flag sets (levels sampled every edge)
    input  logic              set_temp_range,
    input  logic              set_code_sat,
    input  logic              set_bias_timeout,
    input  logic              set_bias_lost,
    input  logic              set_apc_timeout,
    input  logic              set_laser_fault,
    input  logic              set_mod_clamp,
    output logic              bias_fault,   // a fault's flag pending: no start from OFF
    output logic              irq           // any flag, from a flop one edge after it
);
    `include "table_init.svh"

    // register map
    localparam logic [7:0] A_ID          = 8'h00;
    localparam logic [7:0] A_CTRL        = 8'h01;
    localparam logic [7:0] A_TEMP        = 8'h02;
    localparam logic [7:0] A_CODE        = 8'h03;
    localparam logic [7:0] A_STATE       = 8'h04;
    localparam logic [7:0] A_FLAGS       = 8'h05;
    localparam logic [7:0] A_CHK_ERR_LO  = 8'h06;
    localparam logic [7:0] A_CHK_ERR_HI  = 8'h07;
    localparam logic [7:0] A_CHK_BITS_LO = 8'h08;
    localparam logic [7:0] A_CHK_BITS_HI = 8'h09;
    localparam logic [7:0] A_APC_CTRL    = 8'h0A;
    localparam logic [7:0] A_BIAS_CODE   = 8'h0B;
    localparam logic [7:0] A_BIAS_INIT   = 8'h0C;
    localparam logic [7:0] A_BIAS_MIN    = 8'h0D;
    localparam logic [7:0] A_BIAS_MAX    = 8'h0E;
    localparam logic [7:0] A_TABLE0      = 8'h20;     // TABLE0 .. TABLE32 at 0x20 .. 0x40
    localparam logic [7:0] A_TABLE32     = 8'h40;
    localparam logic [7:0] A_APC_TABLE0  = 8'h60;     // APC_TABLE0 .. 32 at 0x60 .. 0x80
    localparam logic [7:0] A_APC_TABLE32 = 8'h80;
    localparam logic [15:0] ID_VALUE     = 16'hBC01;  // botvcsel control, version 1
    localparam logic [15:0] UNMAPPED     = 16'hDEAD;
    localparam logic [7:0]  INIT_RESET   = 8'd64;     // 4.1 mA
    localparam logic [7:0]  MIN_RESET    = 8'd32;     // 2.05 mA
    localparam logic [7:0]  MAX_RESET    = 8'd240;    // 15.4 mA
    localparam logic [11:0] SET_RESET    = 12'd1808;  // s_code 113 (452 uA), an ideal MPD's flat table

    // FLAGS bits
    localparam int F_TEMP_RANGE = 0, F_CODE_SAT = 1, F_BIAS_TIMEOUT = 2, F_BIAS_LOST = 3,
                   F_BAD_ADDR = 4, F_APC_TIMEOUT = 5, F_LASER_FAULT = 6, F_MOD_CLAMP = 7;

    logic [15:0] ctrl_q;                 // {man_code, 3'b0, chk_en, loop_en, prbs_sel, enable}
    logic [11:0] temp_q;
    logic [11:0] tab_q [33];
    logic [11:0] apc_q [33];
    logic        open_q;
    logic [7:0]  init_q, min_q, max_q;
    logic [15:0] err_hi_q, bits_hi_q;    // HI halves, copied on the LO read
    logic [7:0]  flags;                  // FLAGS

    // fields
    assign enable   = ctrl_q[0];
    assign prbs_sel = ctrl_q[2:1];
    assign loop_en  = ctrl_q[3];
    assign chk_en   = ctrl_q[4];
    assign man_code = ctrl_q[15:8];
    assign temp     = temp_q;
    assign open_loop = open_q;
    assign bias_init = init_q;
    assign bias_min  = min_q;
    assign bias_max  = max_q;
    for (genvar i = 0; i < 33; i++) begin : g_tab
        assign table_q[12 * i +: 12]     = tab_q[i];
        assign apc_table_q[12 * i +: 12] = apc_q[i];
    end

    // address decode
    // APC_CTRL and the bias limits are read-only while the bias loop runs, so that the code can
    // never stand outside BIAS_MIN .. BIAS_MAX under a new limit.
    logic       is_table, is_apc_table, is_limit, is_rw, is_ro, mapped, writable;
    logic [5:0] tidx, aidx;              // table indices 0 .. 32 (valid when is_table, is_apc_table)
    assign is_table     = (reg_addr >= A_TABLE0) && (reg_addr <= A_TABLE32);
    assign is_apc_table = (reg_addr >= A_APC_TABLE0) && (reg_addr <= A_APC_TABLE32);
    assign tidx         = 6'(reg_addr - A_TABLE0);
    assign aidx         = 6'(reg_addr - A_APC_TABLE0);
    assign is_limit     = (reg_addr == A_APC_CTRL) || (reg_addr == A_BIAS_INIT) ||
                          (reg_addr == A_BIAS_MIN) || (reg_addr == A_BIAS_MAX);
    assign is_rw        = is_table || is_apc_table || is_limit || (reg_addr == A_CTRL) ||
                          (reg_addr == A_TEMP) || (reg_addr == A_FLAGS);
    assign is_ro        = (reg_addr == A_ID) || (reg_addr == A_CODE) || (reg_addr == A_STATE) ||
                          (reg_addr == A_CHK_ERR_LO) || (reg_addr == A_CHK_ERR_HI) ||
                          (reg_addr == A_CHK_BITS_LO) || (reg_addr == A_CHK_BITS_HI) ||
                          (reg_addr == A_BIAS_CODE);
    assign mapped       = is_rw || is_ro;
    assign writable     = is_rw && !(is_limit && limits_lock);

    logic bad;                           // this cycle's access sets BAD_ADDR
    assign bad = (reg_re && !mapped) || (reg_we && !writable);

    // read mux
    logic [15:0] rd;
    always_comb begin
        rd = UNMAPPED;
        if (is_table)          rd = {4'd0, tab_q[tidx]};
        else if (is_apc_table) rd = {4'd0, apc_q[aidx]};
        else begin
            case (reg_addr)
                A_ID:          rd = ID_VALUE;
                A_CTRL:        rd = ctrl_q;
                A_TEMP:        rd = {{4{temp_q[11]}}, temp_q};
                A_CODE:        rd = {goal, code};
                A_STATE:       rd = {5'd0, mon_s, apc_on, bias_on, chk_locked, bias_ok_s, drv_en,
                                     bias_en, state};
                A_FLAGS:       rd = {8'd0, flags};
                A_CHK_ERR_LO:  rd = chk_err[15:0];
                A_CHK_ERR_HI:  rd = err_hi_q;
                A_CHK_BITS_LO: rd = chk_bits[15:0];
                A_CHK_BITS_HI: rd = bits_hi_q;
                A_APC_CTRL:    rd = {15'd0, open_q};
                A_BIAS_CODE:   rd = {s_code, bias_code};
                A_BIAS_INIT:   rd = {8'd0, init_q};
                A_BIAS_MIN:    rd = {8'd0, min_q};
                A_BIAS_MAX:    rd = {8'd0, max_q};
                default:       rd = UNMAPPED;
            endcase
        end
    end

    // flags, sticky and write-1-to-clear
    // A set wins over a clear on the same edge, so TEMP_RANGE and CODE_SAT stay set while their
    // cause is there. MOD_CLAMP is set on the ticks that the clamp bites, so after a clear it can
    // read 0 for up to a tick.
    logic [7:0] set_v, clr_v, flags_d;
    always_comb begin
        set_v                 = '0;
        set_v[F_TEMP_RANGE]   = set_temp_range;
        set_v[F_CODE_SAT]     = set_code_sat;
        set_v[F_BIAS_TIMEOUT] = set_bias_timeout;
        set_v[F_BIAS_LOST]    = set_bias_lost;
        set_v[F_BAD_ADDR]     = bad;
        set_v[F_APC_TIMEOUT]  = set_apc_timeout;
        set_v[F_LASER_FAULT]  = set_laser_fault;
        set_v[F_MOD_CLAMP]    = set_mod_clamp;
    end
    assign clr_v   = (reg_we && reg_addr == A_FLAGS) ? reg_wdata[7:0] : 8'd0;
    assign flags_d = set_v | (flags & ~clr_v);
    assign bias_fault = flags[F_BIAS_TIMEOUT] || flags[F_BIAS_LOST] || flags[F_APC_TIMEOUT] ||
                        flags[F_LASER_FAULT];

    // registers
    // A read in the same cycle as a write returns the value before the write. A read of a LO
    // counter half copies the HI half on the same edge, so LO then HI read one coherent value.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ctrl_q    <= '0;
            temp_q    <= '0;
            err_hi_q  <= '0;
            bits_hi_q <= '0;
            reg_rdata <= '0;
            flags     <= '0;
            irq       <= 1'b0;
            open_q    <= 1'b0;
            init_q    <= INIT_RESET;
            min_q     <= MIN_RESET;
            max_q     <= MAX_RESET;
            for (int i = 0; i < 33; i++) tab_q[i] <= TABLE_INIT[12 * i +: 12];
            for (int i = 0; i < 33; i++) apc_q[i] <= SET_RESET;
        end else begin
            flags <= flags_d;
            irq   <= |flags;
            if (reg_we) begin
                if (reg_addr == A_CTRL) ctrl_q <= {reg_wdata[15:8], 3'd0, reg_wdata[4:0]};
                if (reg_addr == A_TEMP) temp_q <= reg_wdata[11:0];
                for (int i = 0; i < 33; i++) begin
                    if (reg_addr == A_TABLE0 + 8'(i))     tab_q[i] <= reg_wdata[11:0];
                    if (reg_addr == A_APC_TABLE0 + 8'(i)) apc_q[i] <= reg_wdata[11:0];
                end
                if (!limits_lock) begin
                    if (reg_addr == A_APC_CTRL)  open_q <= reg_wdata[0];
                    if (reg_addr == A_BIAS_INIT) init_q <= reg_wdata[7:0];
                    if (reg_addr == A_BIAS_MIN)  min_q  <= reg_wdata[7:0];
                    if (reg_addr == A_BIAS_MAX)  max_q  <= reg_wdata[7:0];
                end
            end
            if (reg_re) begin
                reg_rdata <= rd;
                if (reg_addr == A_CHK_ERR_LO)  err_hi_q  <= chk_err[31:16];
                if (reg_addr == A_CHK_BITS_LO) bits_hi_q <= chk_bits[31:16];
            end
        end
    end
endmodule
