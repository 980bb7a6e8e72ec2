// ------------------------------------------------------------------------------------------------
// tb_powerup.sv: vcsel_ctrl through power-up and a lost reference
// ------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps
module tb_powerup;
    parameter real RISE_NS = 600.0;
    parameter real FALL_NS = 600.0;
    parameter int  CODE = 4;
    parameter int  BIAS_INIT = 64;
    parameter real IREF_AFTER_RUN_NS = 1500.0;
    parameter real IREF_OFF_NS = 5000.0;
    parameter real HOLD_NS = 3500.0;          // watched after iref returns

    logic clk100 = 1'b0, clk200 = 1'b0, rst_n;
    initial rst_n = 1'b0;                     // x -> 0 at t = 0: the asynchronous reset acts at once
    logic [7:0] reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic reg_we = 1'b0, reg_re = 1'b0;
    logic [15:0] reg_rdata, word16;
    logic [188:0] th;
    logic bias_en, drv_en, irq;
    logic [7:0] bias_code, s_code;
    logic bias_on, apc_on;
    logic mon_hi = 1'b0;                      // no MPD: open_loop holds the code
    logic bias_ok = 1'b0;
    logic iref_on = 1'b1;
    int fails = 0;

    // one process: rising edges of clk100 fall on rising edges of clk200 (2.5, 12.5, ... ns)
    always begin
        #2.5 clk200 = 1'b1; clk100 = 1'b1;
        #2.5 clk200 = 1'b0;
        #2.5 clk200 = 1'b1;
        #2.5 clk200 = 1'b0; clk100 = 1'b0;
    end

    vcsel_ctrl dut (
        .clk100, .clk200, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_re, .reg_rdata,
        .word16, .th, .bias_en, .drv_en, .bias_ok, .mon_hi, .bias_code, .bias_on, .apc_on, .s_code,
        .chk_word(32'd0), .chk_valid(1'b0), .irq
    );

    function automatic longint tps();
        return longint'($realtime * 1000.0);
    endfunction

    // Bias block model. bias_ok drops at once with bias_en, because the block's output NAND takes
    // bias_en directly.
    always @(bias_en or iref_on) begin
        if (!bias_en) bias_ok <= 1'b0;
        else if (!iref_on) bias_ok <= #(FALL_NS) 1'b0;
        else bias_ok <= #(RISE_NS) 1'b1;
    end

    // events: "EV <time in ps> <name> <value>", th in hex
    always @(bias_en) $display("EV %0d bias_en %0d", tps(), bias_en);
    always @(drv_en) $display("EV %0d drv_en %0d", tps(), drv_en);
    always @(th) $display("EV %0d th %h", tps(), th);
    always @(bias_ok) $display("EV %0d bias_ok %0d", tps(), bias_ok);
    always @(iref_on) $display("EV %0d iref %0d", tps(), iref_on);
    always @(dut.state) $display("EV %0d state %0d", tps(), dut.state);

    // checks on every clk100 edge
    logic [188:0] th_q = '0;
    logic lost = 1'b0;
    always @(posedge clk100) begin
        #1;
        if (!drv_en && th != '0) begin
            $display("FAIL %0d: th = %h with drv_en low", tps(), th); fails++;
        end
        if (drv_en && $countones(th ^ th_q) > 1) begin
            $display("FAIL %0d: %0d lines moved at once", tps(), $countones(th ^ th_q)); fails++;
        end
        if (lost && (drv_en || th != '0)) begin
            $display("FAIL %0d: drv_en or th back after BIAS_LOST", tps()); fails++;
        end
        if (lost && (bias_on || bias_code != '0)) begin
            $display("FAIL %0d: bias_on or bias_code back after BIAS_LOST", tps()); fails++;
        end
        if (bias_on && bias_code != 8'(BIAS_INIT)) begin
            $display("FAIL %0d: bias_code %0d, not BIAS_INIT %0d", tps(), bias_code, BIAS_INIT);
            fails++;
        end
        th_q = th;
    end

    task automatic wr(input logic [7:0] a, input logic [15:0] d);
        @(negedge clk100);
        reg_addr = a; reg_wdata = d; reg_we = 1'b1;
        @(negedge clk100);
        reg_we = 1'b0;
    endtask

    task automatic rd(input logic [7:0] a, output logic [15:0] d);
        @(negedge clk100);
        reg_addr = a; reg_re = 1'b1;
        @(negedge clk100);
        reg_re = 1'b0;
        d = reg_rdata;
    endtask

    logic [15:0] r;
    realtime t_off;
    // time-out: the ramp takes a tick a code
    initial begin
        #(40000.0 + 1000.0 * CODE);
        $display("FAIL: time-out at %0d us", 40 + CODE);
        $finish;
    end
    initial begin
        $display("EV 0 bias_en 0");
        $display("EV 0 drv_en 0");
        $display("EV 0 th %h", 189'd0);
        $display("EV 0 iref 1");
        #100 rst_n = 1'b1;                               // a falling edge of clk100
        #100;
        wr(8'h0A, 16'h0001);                             // APC_CTRL: open_loop
        wr(8'h0C, 16'(BIAS_INIT));                       // BIAS_INIT: the bench laser's bias
        wr(8'h01, {8'(CODE), 8'h01});                    // CTRL: manual code, loop_en 0, enable
        wait (dut.state == 4'd5);                        // RUN
        if ($countones(th) != CODE) begin
            $display("FAIL: RUN at code %0d, not %0d", $countones(th), CODE); fails++;
        end
        // The host never clears BIAS_LOST, so nothing may restart after the loss.
        #(IREF_AFTER_RUN_NS) iref_on = 1'b0;
        t_off = $realtime;
        wait (drv_en == 1'b0);
        #1 lost = 1'b1;
        if (th != '0) begin $display("FAIL: th not cleared with drv_en"); fails++; end
        #(t_off + IREF_OFF_NS - $realtime) iref_on = 1'b1;
        #(HOLD_NS);
        rd(8'h05, r);
        if (!r[3]) begin $display("FAIL: BIAS_LOST not set (FLAGS %h)", r); fails++; end
        if (r[7:4] != 4'd0) begin
            $display("FAIL: BAD_ADDR, APC_TIMEOUT, LASER_FAULT or MOD_CLAMP set (FLAGS %h)", r);
            fails++;
        end
        rd(8'h04, r);
        $display("INFO state %0d bias_en %0d drv_en %0d", r[3:0], r[4], r[5]);
        if (fails == 0) $display("TB DONE");
        $finish;
    end
endmodule
