// ref_watch: the reference watchdog, in the pclk domain (architecture, Start-up and calibration;
// design review DR-9, R-15). The prescaler needs no reset, so pclk runs on when the reference
// stops and this domain can act while the reference domain cannot.
//
// The reference domain toggles `ref_tog` at every clk_ref edge; here it passes a two-flop
// synchroniser and each change is a reference edge seen. The reference period is measured in
// pclk cycles over four periods (`per4`), so the watchdog needs no knowledge of the divider
// ratio or the band (pclk is ring/4 during calibration, P pclk a reference period in lock).
// `ref_lost` rises when the WATCH_PERIODS-th reference edge after the last one seen has not
// come: the trip is one pclk cycle past WATCH_PERIODS - 1 measured periods with no edge after
// the last one seen (gap > thr below). The extra cycle is the margin of design review R-28: one
// missing edge makes a gap of WATCH_PERIODS - 1 periods, which the synchroniser may see one pclk
// cycle long, and that must not trip. The synchroniser's lag (up to two pclk cycles), the margin
// (about a third of a period at N = 14, 15, where P = 3, a quarter at N = 16..19) and the ring's
// fall while the PFD holds dn (the pump's step through the filter resistor: about 20 % slower
// pclk in the loop model) stretch the trip to at most about WATCH_PERIODS periods after the last
// edge (in the loop model, lock and en low 2.0 to 2.9 periods after the first missing edge). A
// watchdog that waited WATCH_PERIODS whole periods after the last edge seen would act only in
// the fourth period after it (design review R-15 asks for lock and en low within 3 periods of
// the stop). The same fall shortens the gaps of missing edges counted in pclk cycles: at P = 3
// two missing edges (a gap of WATCH_PERIODS periods, nine pclk cycles at the locked rate) last
// about eight slowed cycles and may be seen as seven, one short of the trip (design note
// doc/notes/logic-watchdog-two-missing.md).
// Normal gaps are one period +/- one pclk cycle, far from the trip. A pclk that runs faster
// lengthens the gaps counted in its cycles: the sequencer's changes of band, preset, P, S and
// the divider's reset (which move pclk's rate by up to about 2x during calibration) arrive as
// `rate_tog` (through a two-flop synchroniser); at each the measured period is doubled until
// the next four periods have been measured afresh at the new rate. A measurement window starts
// at a reference edge (after reset, an outage or a change), never between two. It is sticky: it falls
// only when the reference domain has acknowledged it (`ack`, through a two-flop synchroniser
// here), which the reference domain can do only once its clock runs again. The watchdog arms
// at the first reference edge after reset, so a reference that has not started yet is not a
// lost one.
module ref_watch #(
    parameter int WATCH_PERIODS = 3,  // ref_lost by the time this many edges have not come
    parameter int PER4_RESET    = 32  // pclk cycles in four reference periods until measured
) (
    input  logic pclk,
    input  logic rst_p_n,
    input  logic ref_tog,   // reference domain: toggles at every clk_ref edge
    input  logic ack,       // reference domain: ref_lost seen
    input  logic rate_tog,  // reference domain: toggles when pclk's rate is about to change
    output logic ref_lost
);
    localparam int GW = 8;  // gap and period counters (saturating)

    logic          tog_s, tog_d, ack_s, rate_s, rate_d;
    logic          rate_change;  // a change of pclk's rate announced at this pclk edge
    logic          fresh;        // the next reference edge starts a new measurement
    logic          ref_edge;   // a reference edge seen at this pclk edge
    logic          armed;      // a reference edge has been seen since reset
    logic [GW-1:0] gap;        // pclk edges since the last reference edge seen
    logic [GW-1:0] acc;        // pclk edges in the current four-period measurement
    logic [1:0]    nedge;      // reference edges in the current measurement
    logic [GW-1:0] per4;       // pclk cycles in the last four reference periods
    logic [GW-1:0] thr;        // gap at which the watchdog trips (from per4, a cycle later)
    logic [GW+1:0] span;       // (WATCH_PERIODS - 1) x per4: the trip's span in quarter periods
    logic          trip;

    sync2ff u_tog_sync (.clk(pclk), .rst_n(rst_p_n), .d(ref_tog), .q(tog_s));
    sync2ff u_ack_sync (.clk(pclk), .rst_n(rst_p_n), .d(ack),     .q(ack_s));
    sync2ff u_rate_sync (.clk(pclk), .rst_n(rst_p_n), .d(rate_tog), .q(rate_s));

    assign ref_edge    = (tog_s != tog_d);
    assign rate_change = (rate_s != rate_d);

    // At the k-th pclk edge after the edge seen, gap reads k - 1 and ref_lost takes trip: it
    // rises there after k = gap + 1 cycles with no edge. WATCH_PERIODS - 1 periods with no edge
    // is gap + 1 >= (WATCH_PERIODS - 1) x per4 / 4, that is gap >= thr with
    // thr = ceil((WATCH_PERIODS - 1) x per4 / 4) - 1 = ((WATCH_PERIODS - 1) x per4 - 1) / 4; one
    // pclk cycle of margin past that (R-28) is gap > thr. thr is held in a register so that the
    // pclk path is one 8-bit compare
    assign span = (GW+2)'(WATCH_PERIODS - 1) * {2'b00, per4};
    assign trip = armed && !ref_edge && (gap > thr);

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
            thr      <= GW'(((WATCH_PERIODS - 1) * PER4_RESET - 1) / 4);
            ref_lost <= 1'b0;
        end else begin
            tog_d <= tog_s;
            thr   <= GW'((span - (GW+2)'(1)) >> 2);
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
