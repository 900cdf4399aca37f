# pllmeas tone: a second tone leaked into the figure

What failed: the first `tone` test (`make meas-test`, test "tone: 1 mV at 1 GHz") read 0.99 mV for a 1 mV
component at 1 GHz, and 57 uV at 500 MHz where there was nothing, on a record of 0.35 V + 2 mV at 250 MHz +
1 mV at 1 GHz.

Cause: not the integration. `tone` uses the largest whole number of periods of the asked frequency that
fits the window (30 ns of a 30.4 ns window), and 30 ns is 7.5 periods of the 250 MHz component: a component
that does not complete whole periods in that span is not orthogonal to the asked one and leaks into it
(about A / (pi x periods)).

Fix: the test window is now 28.5 ns, which `tone` cuts to 28 ns at 1 GHz and at 500 MHz and to 7 periods
(28 ns) at 250 MHz, so each component fits whole periods; the residue is below 2 uV with 10 ps steps on
average. For benches: the spur of vctrl at the reference frequency is measured over whole reference cycles,
where the reference's harmonics fit too; a second unrelated tone of comparable size would leak.
