// trim_div: the pump trim's rounded quotient round(num / (den x 2^FRACTION_BITS)), num carrying
// FRACTION_BITS of fraction, by restoring division, one quotient bit a cycle (QW cycles from start
// to done). It divides D = floor((2 num + den 2^FRACTION_BITS) / 2^(FRACTION_BITS + 1)) by den,
// which gives the rounded quotient exactly (halves up), as floor(floor(x / a) / b) = floor(x / ab).
// The sequencer starts it only with den > 0.
module trim_div #(
    parameter int NUMW          = 38,  // numerator width (K0 x the word N.F)
    parameter int DENW          = 12,  // denominator width (dcount, positive)
    parameter int FRACTION_BITS = 24,  // fraction bits of the numerator
    parameter int QW = ((NUMW - FRACTION_BITS > DENW - 1) ? NUMW - FRACTION_BITS : DENW - 1) + 1
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            start,  // one cycle: take num and den
    input  logic [NUMW-1:0] num,
    input  logic [DENW-1:0] den,
    output logic            done,   // one cycle: quo valid (held until the next start)
    output logic [QW-1:0]   quo
);
    localparam int SW = ((NUMW > DENW + FRACTION_BITS) ? NUMW : DENW + FRACTION_BITS) + 2;
    localparam int IW = $clog2(QW + 1);

    logic [SW-1:0]   sum;       // 2 num + den 2^FRACTION_BITS
    logic [QW-1:0]   dividend;
    logic [DENW-1:0] divisor;
    logic [DENW-1:0] rem;       // partial remainder, below the divisor
    logic [DENW:0]   trial;     // remainder shifted with the next dividend bit
    logic [IW-1:0]   left;      // bits still to produce
    logic            busy;

    assign sum      = (SW'(num) << 1) + (SW'(den) << FRACTION_BITS);
    assign dividend = QW'(sum >> (FRACTION_BITS + 1));
    assign trial    = {rem, quo[QW-1]};

    // the dividend's bits leave quo at the top as the quotient's enter at the bottom
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            divisor <= '0;
            rem     <= '0;
            quo     <= '0;
            left    <= '0;
            busy    <= 1'b0;
            done    <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                divisor <= den;
                rem     <= '0;
                quo     <= dividend;
                left    <= IW'(QW);
                busy    <= 1'b1;
            end else if (busy) begin
                if (trial >= {1'b0, divisor}) begin
                    rem <= DENW'(trial - {1'b0, divisor});
                    quo <= {quo[QW-2:0], 1'b1};
                end else begin
                    rem <= trial[DENW-1:0];
                    quo <= {quo[QW-2:0], 1'b0};
                end
                left <= left - IW'(1);
                if (left == IW'(1)) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end
endmodule
