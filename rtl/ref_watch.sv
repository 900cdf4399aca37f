// ref_watch: the reference watchdog, in the pclk domain (architecture, Start-up and calibration;
// design review DR-9, R-15, R-28). The prescaler needs no reset, so pclk runs on when the reference
// stops and this domain can act while the reference domain cannot.
//
// The reference domain toggles `ref_tog` at every clk_ref edge; here it passes a two-flop
// synchroniser and each change is a reference edge seen. The reference period is measured in
// pclk cycles over four periods (`per4`), so the watchdog needs no knowledge of the divider
// ratio or the band (pclk is ring/4 while the loop is open, P pclk a reference period in lock).
// `gap` counts pclk cycles since the last edge seen; base = ceil((WATCH_PERIODS - 1) x per4 / 4)
// - 1 is the gap at which WATCH_PERIODS - 1 measured periods have passed with no edge. The
// trip's margin follows the loop state, which the reference domain gives as `closed` (the
// sequencer's pump enable en_seq, through a two-flop synchroniser):
//   loop closed (en high: in lock, and through a refused N): ref_lost on gap >= base, no margin;
//   loop open (en low: calibration, cal_fail, presets on): ref_lost on gap > base, one pclk
//   cycle of margin (design review R-28).
// Why, in the loop model: with the loop closed a missing edge makes the PFD hold dn until the next
// reference edge, and the pump's step through the filter resistor slows the ring by about 20 %
// (every fit), so gaps counted in pclk cycles shrink: at P = 3 (N = 14, 15) one missing edge lasts
// about 5.6 pclk cycles (6 at the locked rate) and two about 8.0 (9); at P = 4 (N = 16..19) 7.5 (8)
// and 10.7 (12). The synchroniser sees a gap as the integer next above or below. In lock base is
// 2P - 1, and gap >= base trips on a gap seen at 2P + 1 cycles or more: one missing edge (seen at
// most 2P) passes, the ring's own slowing (0.3 to 0.6 pclk cycles) being its margin, and two
// missing edges (seen at 2P + 1 or more) trip. gap > base would need 2P + 2: two missing edges seen
// one cycle short then passed unseen in 6 of 4320 runs (N 14..19, every fit, 240 pclk phases).
// With the loop open the ring holds its preset and does not slow: one missing edge is exactly two
// periods, which the synchroniser may see one pclk cycle long (and per4 may read one short), so
// gap >= base trips on it (R-28: 3 of 40 runs near coincidence at N = 17); gap > base does not,
// and two missing edges (three periods, ten pclk cycles or more at ring/4) still trip. One gap
// is left: per4 reads 4P + 1 when the reference edges fall on pclk edges (at some phases in lock,
// with jitter), base is then 2P, and two missing edges seen at 2P + 1 pass (2 of 4320 runs with a
// parameters set before the present fits, none of 8640 with them; design note
// doc/notes/logic-watchdog-two-missing.md). In lock the trip comes about WATCH_PERIODS - 1
// periods and the synchroniser's lag (up to two pclk cycles) after the last edge seen, later by
// the ring's fall once the reference stops (in the loop model lock and en low 1.8 to 2.1 periods
// after the first missing edge; design review R-15 asks for 3); a watchdog that waited
// WATCH_PERIODS whole periods after the last edge seen would act only in the fourth.
// Normal gaps are one period +/- one pclk cycle, far from the trip. A pclk that runs faster
// lengthens the gaps counted in its cycles: the sequencer's changes of band, preset, P, S and
// the divider's reset (which move pclk's rate by up to about 2x during calibration) arrive as
// `rate_tog` (through a two-flop synchroniser); at each the measured period is doubled until
// the next four periods have been measured afresh at the new rate. A measurement window starts
// at a reference edge (after reset, an outage or a change), never between two. The loop state
// changes only with such a change (en rises with the presets' release and the divider's start and
// falls with the presets' return), so the period is doubled whenever `closed` moves.
// ref_lost is sticky: it falls only when the reference domain has acknowledged it (`ack`,
// through a two-flop synchroniser here), which the reference domain can do only once its clock
// runs again. The watchdog arms at the first reference edge after reset, so a reference that
// has not started yet is not a lost one.
module ref_watch #(
    parameter int WATCH_PERIODS = 3,  // ref_lost by the time this many edges have not come
    parameter int PER4_RESET    = 32  // pclk cycles in four reference periods until measured
) (
    input  logic pclk,
    input  logic rst_p_n,
    input  logic ref_tog,   // reference domain: toggles at every clk_ref edge
    input  logic ack,       // reference domain: ref_lost seen
    input  logic rate_tog,  // reference domain: toggles when pclk's rate is about to change
    input  logic closed,    // reference domain: the loop is closed (the sequencer's pump enable)
    output logic ref_lost
);
    localparam int GW = 8;           // gap and period counters (saturating)
    localparam int OPEN_MARGIN = 1;  // pclk cycles of margin past the base while the loop is open (R-28)

    logic          tog_s, tog_d, ack_s, rate_s, rate_d, closed_s;
    logic          rate_change;  // a change of pclk's rate announced at this pclk edge
    logic          fresh;        // the next reference edge starts a new measurement
    logic          ref_edge;   // a reference edge seen at this pclk edge
    logic          armed;      // a reference edge has been seen since reset
    logic [GW-1:0] gap;        // pclk edges since the last reference edge seen
    logic [GW-1:0] acc;        // pclk edges in the current four-period measurement
    logic [1:0]    nedge;      // reference edges in the current measurement
    logic [GW-1:0] per4;       // pclk cycles in the last four reference periods
    logic [GW-1:0] thr;        // gap at which the watchdog trips: base, + OPEN_MARGIN while open
    logic [GW+1:0] span;       // (WATCH_PERIODS - 1) x per4: the trip's span in quarter periods
    logic [GW+1:0] lead;       // span - 1, + 4 x OPEN_MARGIN while open: 4 x thr + 0..3
    logic          trip;

    sync2ff u_tog_sync    (.clk(pclk), .rst_n(rst_p_n), .d(ref_tog),  .q(tog_s));
    sync2ff u_ack_sync    (.clk(pclk), .rst_n(rst_p_n), .d(ack),      .q(ack_s));
    sync2ff u_rate_sync   (.clk(pclk), .rst_n(rst_p_n), .d(rate_tog), .q(rate_s));
    sync2ff u_closed_sync (.clk(pclk), .rst_n(rst_p_n), .d(closed),   .q(closed_s));

    assign ref_edge    = (tog_s != tog_d);
    assign rate_change = (rate_s != rate_d);

    // At the k-th pclk edge after the edge seen, gap reads k - 1 and ref_lost takes trip: it
    // rises there after k = gap + 1 cycles with no edge. WATCH_PERIODS - 1 periods with no edge
    // is gap + 1 >= (WATCH_PERIODS - 1) x per4 / 4, that is gap >= base with
    // base = ceil((WATCH_PERIODS - 1) x per4 / 4) - 1 = ((WATCH_PERIODS - 1) x per4 - 1) / 4. The
    // trip is gap >= thr with thr = base while the loop is closed and base + OPEN_MARGIN (gap >
    // base) while it is open. thr is held in a register so that the pclk path is one 8-bit compare
    assign span = (GW+2)'(WATCH_PERIODS - 1) * {2'b00, per4};
    assign lead = closed_s ? span - (GW+2)'(1) : span + (GW+2)'(4 * OPEN_MARGIN - 1);
    assign trip = armed && !ref_edge && (gap >= thr);

    always_ff @(posedge pclk or negedge rst_p_n) begin
        if (!rst_p_n) begin
            tog_d    <= 1'b0;
            rate_d   <= 1'b0;
            fresh    <= 1'b1;
            armed    <= 1'b0;
            gap      <= '0;
            acc      <= '0;
            nedge    <= '0;
            per4     <= GW'(PER4_RESET);
            thr      <= GW'(((WATCH_PERIODS - 1) * PER4_RESET - 1) / 4 + OPEN_MARGIN);
            ref_lost <= 1'b0;
        end else begin
            tog_d <= tog_s;
            thr   <= GW'(lead >> 2);
            if (ref_edge) armed <= 1'b1;

            if (ref_edge)             gap <= '0;
            else if (gap != {GW{1'b1}}) gap <= gap + GW'(1);

            // period measurement: four periods from a reference edge, not across an outage
            // or a change of rate
            rate_d <= rate_s;
            if (ref_lost || !armed || rate_change) begin
                fresh <= 1'b1;
                if (rate_change) per4 <= (per4 >= 8'd128) ? 8'd255 : {per4[GW-2:0], 1'b0};
            end else if (ref_edge && fresh) begin
                fresh <= 1'b0;
                acc   <= '0;
                nedge <= '0;
            end else begin
                if (acc != {GW{1'b1}}) acc <= acc + GW'(1);
                if (ref_edge) begin
                    nedge <= nedge + 2'd1;
                    if (nedge == 2'd3) begin
                        per4 <= (acc == {GW{1'b1}}) ? acc : acc + GW'(1);
                        acc  <= '0;
                    end
                end
            end

            ref_lost <= trip || (ref_lost && !ack_s);
        end
    end
endmodule
