// reset_tb: the logic's reset test in Icarus (definitions, logic.x_outputs).
// Every register of pll_ctrl starts unknown (the logic has no initial values and this bench
// gives it none); every input is driven from t = 0; rst_n is held low for 10 reference cycles
// with both clocks running, then released, and the bench runs 100 clk_ref cycles with pclk
// running (1.13 GHz, asynchronous to the 250 MHz reference) and fb running (a free clock of
// 4.1 ns here: the bench has no divider, so fb does not stop while rstb_div is low), while it
// reads every register address and writes N once, then F's three bytes and the mode. Every output is checked every 0.1 ns of those 100 cycles; an
// output with any bit X or Z at any check counts once. Prints `x_outputs = N`.
`timescale 1ns / 1ps
module reset_tb;
    localparam real TREF  = 4.0;     // 250 MHz
    localparam real TPCLK = 0.885;   // 1.13 GHz: the ring at 4.52 GHz / 4
    localparam real TFB   = 4.1;     // fb, near the reference
    localparam int  NOUT  = 15;   // output ports of pll_ctrl

    logic       clk_ref = 1'b0, pclk = 1'b0, fb = 1'b0, rst_n = 1'b0;
    logic       wide = 1'b0, bias_ok = 1'b1, wr = 1'b0;
    logic [3:0] addr = 4'h0;
    logic [7:0] wdata = 8'h00;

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
        .rstb_div(rstb_div), .p(p), .s(s), .step(step), .frac_en(frac_en), .lock(lock), .lol(lol), .cal_fail(cal_fail),
        .ref_lost(ref_lost), .rdata(rdata)
    );

    always #(TREF / 2) clk_ref = ~clk_ref;
    always #(TPCLK / 2) pclk = ~pclk;
    always #(TFB / 2) fb = ~fb;

    bit unknown [NOUT];
    integer i, cycles, x_outputs;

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

    // inputs: the register port reads every address in turn and writes N = 17 once; wide
    // pulses now and then (the PFD's flag while the loop is open is not meaningful, but driven)
    always @(negedge clk_ref) begin
        addr  <= addr + 4'h1;
        wdata <= wdata + 8'h35;
        wr    <= (cycles == 40) || (cycles >= 60 && cycles <= 63);
        if (cycles == 40) begin
            addr  <= 4'h0;
            wdata <= 8'd17;
        end
        if (cycles >= 60 && cycles <= 63) begin  // F = 0x4CCCCD (0.3), then frac_en
            addr  <= 4'(cycles - 55);
            wdata <= (cycles == 60) ? 8'hCD : (cycles == 61) ? 8'hCC : (cycles == 62) ? 8'h4C : 8'h01;
        end
        wide  <= (cycles % 7 == 3);
    end

    initial begin
        cycles = -10;
        for (i = 0; i < NOUT; i = i + 1) unknown[i] = 0;
        repeat (10) @(posedge clk_ref);
        #(TREF / 4) rst_n = 1'b1;
        cycles = 0;
        while (cycles < 100) begin
            repeat (40) begin
                #0.1 check_outputs();
            end
            cycles = cycles + 1;
        end
        x_outputs = 0;
        for (i = 0; i < NOUT; i = i + 1) x_outputs = x_outputs + unknown[i];
        $display("x_outputs = %0d", x_outputs);
        $finish(0);
    end
endmodule
