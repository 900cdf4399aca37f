// reset_tb: the logic's reset test in Icarus, run twice side by side (definitions, logic.x_outputs).
`timescale 1ns / 1ps

// One run: every register of pll_ctrl starts unknown, every input is driven from t = 0, and each
// output is checked every 0.1 ns; an output unknown (X or Z) at any check counts once.
//   fb running  rst_n low from t = 0 for 10 reference cycles with every clock running (fb free:
//               the bench has no divider), checked over the 100 cycles after the release.
//   fb stopped  as at start-up: rst_n high for 3 cycles, then low for 10, with fb held low from
//               t = 0 through the reset (the divider held, rstb_div low) until 20 cycles after the
//               release, when it starts as a free clock; checked from the fall of rst_n to 100
//               cycles after the release. fb does not wait for rstb_div, which stays low through
//               the 100 cycles (the sequencer is still in its bias wait and band search).
module reset_run #(
    parameter bit FB_STOPPED = 1'b0
) (
    output integer x_outputs,
    output bit     finished
);
    localparam real TREF     = 4.0;    // 250 MHz
    localparam real TPCLK    = 0.885;  // 1.13 GHz: the ring at 4.52 GHz / 4
    localparam real TFB      = 4.1;    // fb, near the reference
    localparam int  NOUT     = 15;     // output ports of pll_ctrl
    localparam int  FB_START = 20;     // fb stopped: cycles after the release at which fb starts

    logic       clk_ref = 1'b0, pclk = 1'b0, fb = 1'b0, rst_n = FB_STOPPED;
    logic       wide = 1'b0, bias_ok = 1'b1, wr = 1'b0;
    logic [3:0] addr = 4'h0;
    logic [7:0] wdata = 8'h00;
    bit         fb_on = !FB_STOPPED;

    logic [3:0] band;
    logic [5:0] code;
    logic [1:0] pre, s;
    logic [2:0] p, step;
    logic       frac_en;
    logic       en_pump, bfast, rstb_div, lock, lol, cal_fail, ref_lost;
    logic [7:0] rdata;

    pll_ctrl dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .pclk(pclk), .fb(fb), .wide(wide), .bias_ok(bias_ok),
        .wr(wr), .addr(addr), .wdata(wdata),
        .band(band), .code(code), .pre(pre), .en_pump(en_pump), .bfast(bfast),
        .rstb_div(rstb_div), .p(p), .s(s), .step(step), .frac_en(frac_en), .lock(lock), .lol(lol),
        .cal_fail(cal_fail), .ref_lost(ref_lost), .rdata(rdata)
    );

    always #(TREF / 2) clk_ref = ~clk_ref;
    always #(TPCLK / 2) pclk = ~pclk;
    always #(TFB / 2) fb = fb_on ? ~fb : 1'b0;

    bit unknown [NOUT];
    integer i, cycles;

    task automatic check_outputs;
        if ($isunknown(band))     unknown[0]  = 1;
        if ($isunknown(code))     unknown[1]  = 1;
        if ($isunknown(pre))      unknown[2]  = 1;
        if ($isunknown(en_pump))  unknown[3]  = 1;
        if ($isunknown(bfast))    unknown[4]  = 1;
        if ($isunknown(rstb_div)) unknown[5]  = 1;
        if ($isunknown(p))        unknown[6]  = 1;
        if ($isunknown(s))        unknown[7]  = 1;
        if ($isunknown(lock))     unknown[8]  = 1;
        if ($isunknown(lol))      unknown[9]  = 1;
        if ($isunknown(cal_fail)) unknown[10] = 1;
        if ($isunknown(ref_lost)) unknown[11] = 1;
        if ($isunknown(rdata))    unknown[12] = 1;
        if ($isunknown(step))     unknown[13] = 1;
        if ($isunknown(frac_en))  unknown[14] = 1;
    endtask

    // The register port reads every address in turn, writes N = 17 once, then F = 0x4CCCCD (0.3)
    // and frac_en; wide pulses now and then (not meaningful with the loop open, but driven).
    always @(negedge clk_ref) begin
        addr  <= addr + 4'h1;
        wdata <= wdata + 8'h35;
        wr    <= (cycles == 40) || (cycles >= 60 && cycles <= 63);
        if (cycles == 40) begin
            addr  <= 4'h0;
            wdata <= 8'd17;
        end
        if (cycles >= 60 && cycles <= 63) begin
            addr  <= 4'(cycles - 55);
            wdata <= (cycles == 60) ? 8'hCD : (cycles == 61) ? 8'hCC : (cycles == 62) ? 8'h4C : 8'h01;
        end
        wide  <= (cycles % 7 == 3);
    end

    initial begin
        finished = 0;
        cycles = -13;
        for (i = 0; i < NOUT; i = i + 1) unknown[i] = 0;
        if (FB_STOPPED) begin
            // rst_n falls from high, and the reset itself is checked
            repeat (3) @(posedge clk_ref);
            #(TREF / 4) rst_n = 1'b0;
            cycles = -10;
            repeat (10 * 40) #0.1 check_outputs();
        end else begin
            cycles = -10;
            repeat (10) @(posedge clk_ref);
            #(TREF / 4);
        end
        rst_n = 1'b1;
        cycles = 0;
        while (cycles < 100) begin
            if (FB_STOPPED && cycles == FB_START) fb_on = 1;
            repeat (40) begin
                #0.1 check_outputs();
            end
            cycles = cycles + 1;
        end
        x_outputs = 0;
        for (i = 0; i < NOUT; i = i + 1) x_outputs = x_outputs + unknown[i];
        finished = 1;
    end
endmodule

module reset_tb;
    integer x_running, x_stopped;
    bit     done_running, done_stopped;

    reset_run #(.FB_STOPPED(1'b0)) u_running (.x_outputs(x_running), .finished(done_running));
    reset_run #(.FB_STOPPED(1'b1)) u_stopped (.x_outputs(x_stopped), .finished(done_stopped));

    initial begin
        wait (done_running && done_stopped);
        $display("x_outputs_fb_running = %0d", x_running);
        $display("x_outputs_fb_stopped = %0d", x_stopped);
        $display("x_outputs = %0d", x_running + x_stopped);
        $finish(0);
    end
endmodule
