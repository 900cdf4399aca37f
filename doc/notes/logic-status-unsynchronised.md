# logic: the status register read the pclk-domain ref_lost without a synchroniser

**What failed.** Logic bench, case status_sync (model with the Verilated logic, fit tt): locked at
N = 19, the reference stopped: the status register (0x1) changed from 1 (lock) to 10 (ref_lost and
lol) while the reference was stopped, with no clk_ref edge: a bit of the pclk domain reached rdata,
a port of the clk_ref domain, raw (architecture, Logic: the status bits are synchronised into the
register port's domain).

**Cause.** The top (rtl/pll_ctrl.sv) gave the register block the status as at the pins: ref_lost
is a pclk flop, and lock and lol at the pins carry its asynchronous override (R-15). rdata is a
mux of clk_ref registers by addr, so the host's clk_ref flop could sample a ref_lost changing at
any time.

**Fix.** The register block reads `status_ref`: the pins' equations with lost_s (ref_lost through
the existing two-flop synchroniser u_lost_sync on clk_ref) in place of ref_lost: {lost_s,
cal_fail, lol_q | lost_s, lock_q & ~lost_s & ~refused}; cal_fail is a clk_ref signal already. The
pins keep the override. Status now follows the pins up to two reference cycles late and holds
while the reference is stopped; no path from a pclk flop reaches rdata.

**Run.** `build/bin/logic-bench model/fits/tt.txt model/fits/ss.txt model/fits/ff.txt` with the
logic of d48ae01 and after the fix: status_sync passes after it (status held at 1 through the
stop, ref_lost read from the second reference edge after the return, 1 again after the relock).
