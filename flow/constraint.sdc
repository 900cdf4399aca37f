# pll_ctrl: timing constraints for the stock OpenROAD flow on ASAP7. Units are the platform's
# Liberty units: ps and fF. (The architecture, Logic: the reference at 4.0 ns, pclk at 0.67 ns,
# 6.0 GHz / 4 at the prescaler's top, at the slow library with 5 % derate; the two clocks
# asynchronous, each crossing a synchroniser or a handshake with its path bounded. The fractional
# mode adds fb, the divider's output, as a third clock at 3.9 ns, the shortest fractional cycle
# being 3.95 ns at N.F 14.06; asynchronous to both.)
current_design pll_ctrl

set ref_period  4000.0   ;# clk_ref, 250 MHz
set pclk_period  670.0   ;# pclk at its fastest: 6.0 GHz / 4 (ring / 4 during the counts)
set fb_period   3900.0   ;# fb, the divider's output: its shortest fractional cycle is 3.95 ns
set io_pct         0.2   ;# the register port's and the pins' share of a reference period

create_clock -name clk_ref -period $ref_period  [get_ports clk_ref]
create_clock -name pclk    -period $pclk_period [get_ports pclk]
create_clock -name fb      -period $fb_period   [get_ports fb]

# 5 % on-chip variation, early and late, on cells and nets (definitions: flow.setup_slack_ns).
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# Ports are driven by a small buffer and load the next block's pins with a few fF.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2.0 [all_outputs]

# The register port (wr, addr, wdata) is written on clk_ref by the host.
set port_in [get_ports {wr addr[*] wdata[*]}]
set_input_delay -clock clk_ref -max [expr {$io_pct * $ref_period}] $port_in
set_input_delay -clock clk_ref -min 0.0 $port_in

# Every output is a clk_ref-domain level (rdata is a mux of clk_ref registers by addr; the status
# on it takes ref_lost through its two-flop synchroniser u_lost_sync, so no pclk flop reaches
# rdata), except the watchdog's override: ref_lost, a pclk flop, reaches en_pump, pre, rstb_div,
# lock, lol and ref_lost through gates (design review R-15). Budgets are counted against clk_ref.
set_output_delay -clock clk_ref -max [expr {$io_pct * $ref_period}] [all_outputs]
set_output_delay -clock clk_ref -min 0.0 [all_outputs]

# Asynchronous inputs: rst_n (asserted at once, released through a reset synchroniser in each
# domain), wide and bias_ok (two-flop synchronisers on clk_ref). Each keeps a bound of one pclk
# period from its pin to its first flop; no hold check, as they have no clock.
set async_in [get_ports {rst_n wide bias_ok}]
set_input_delay -clock clk_ref 0.0 $async_in
set_max_delay -ignore_clock_latency $pclk_period -from $async_in
set_false_path -hold -from $async_in

# The crossings between the two asynchronous clocks: single bits into two-flop synchronisers
# (into pclk the count's req, ref_tog, the watchdog's ack, rate_tog and the loop state en_seq,
# which sets the watchdog's margin (design review R-28); into clk_ref the count's return toggle
# and ref_lost) and the pclk count `held`, taken by the handshake two edges after it settles.
# Each path is bounded at one pclk period, clock latency aside, and has no hold check (the
# receiving flop samples it at an unrelated edge).
set_max_delay -ignore_clock_latency $pclk_period -from [get_clocks clk_ref] -to [get_clocks pclk]
set_max_delay -ignore_clock_latency $pclk_period -from [get_clocks pclk] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks pclk]
set_false_path -hold -from [get_clocks pclk] -to [get_clocks clk_ref]

# The watchdog's override to the pins (pclk flop ref_lost through gates to clk_ref-budgeted
# outputs): one pclk period beyond the pins' own budget, which the bound above would take from it.
set_max_delay -ignore_clock_latency [expr {$pclk_period + $io_pct * $ref_period}] \
    -from [get_clocks pclk] -to [all_outputs]

# The fb domain (frac_mod and the lock detector's fb count u_fb_count). Into fb: the word's toggle
# req and the fb count's window toggle (two-flop synchronisers), the held word wq (N, F and the
# mode, stable from before the divider's release until its next reset, taken by the handshake two
# fb edges after the toggle), and the divider's reset rstb_div (the sequencer's clk_ref flop and
# the watchdog's pclk flop ref_lost through gates) into the modulator's reset synchroniser. Out of
# fb: the two return toggles (two-flop synchronisers on clk_ref), the fb count `held`, taken by its
# handshake two edges after it settles, and the modulator's P, S, step and live, which reach the
# pins p, s and step through the top's mux. Each crossing is bounded at one pclk period, clock
# latency aside, with no hold check, as the others are.
foreach {from to} {clk_ref fb fb clk_ref pclk fb fb pclk} {
    set_max_delay -ignore_clock_latency $pclk_period -from [get_clocks $from] -to [get_clocks $to]
    set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
}
# The modulator's outputs to the pins (fb flops through the mux to clk_ref-budgeted outputs): one
# pclk period beyond the pins' own budget, as the watchdog's override; the divider takes them at
# its next reload, at least 12 ring periods (2.5 ns) after the fb edge that set them.
set_max_delay -ignore_clock_latency [expr {$pclk_period + $io_pct * $ref_period}] \
    -from [get_clocks fb] -to [all_outputs]
