* Behavioural stand-in of pfd (bench only, never in the product): two XSPICE flip-flops with an AND reset
* through a 40 ps delay, the stand-in with which the loop bench was first closed before the
* transistor pfd was swapped in. Ports as spice/pfd.sp.
.subckt pfd_bhv ref fb en up upb dn dnb wide vdd vss
.param thr={vdd/2}
Aadc [ref fb en] [refd fbd end] adc_pfd
Ahi hi pull_pfd
Aff1 hi refd nul1 rst upd upbd dff_pfd
Aff2 hi fbd nul2 rst dnd dnbd dff_pfd
Aand [upd dnd] rsti and_pfd
Aor [rsti enb] rst or_pfd
Ainv end enb inv_pfd
Azero nul1 low_pfd
Azero2 nul2 low_pfd
Adac [upd upbd dnd dnbd nul1] [up upb dn dnb wide] dac_pfd
.model adc_pfd adc_bridge(in_low={thr} in_high={thr} rise_delay=1e-12 fall_delay=1e-12)
.model pull_pfd d_pullup(load=0)
.model low_pfd d_pulldown(load=0)
.model dff_pfd d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 ic=0)
.model and_pfd d_and(rise_delay=40e-12 fall_delay=10e-12)
.model or_pfd d_or(rise_delay=1e-12 fall_delay=1e-12)
.model inv_pfd d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model dac_pfd dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.ends pfd_bhv
