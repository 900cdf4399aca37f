// trim_div: the pump trim's rounded quotient, code = round(num / den), by restoring division,
// one quotient bit a cycle (QW cycles from start to done). round(a / b) = floor((2a + b) / 2b)
// for b > 0 (halves round up). The sequencer starts it only with den > 0.
module trim_div #(
    parameter int NUMW = 13,  // numerator width (K0 x N)
    parameter int DENW = 12,  // denominator width (dcount, positive)
    parameter int QW   = (NUMW > DENW ? NUMW : DENW) + 2  // width of 2 num + den
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            start,  // one cycle: take num and den
    input  logic [NUMW-1:0] num,
    input  logic [DENW-1:0] den,
    output logic            done,   // one cycle: quo valid (held until the next start)
    output logic [QW-1:0]   quo
);
    localparam int VW = DENW + 1;                          // width of 2b
    localparam int IW = $clog2(QW + 1);

    logic [VW-1:0] div2;   // 2b
    logic [VW-1:0] rem;    // partial remainder (always < 2b)
    logic [VW:0]   trial;  // remainder shifted with the next dividend bit
    logic [IW-1:0] left;   // bits still to produce
    logic          busy;

    assign trial = {rem, quo[QW-1]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            div2 <= '0;
            rem  <= '0;
            quo  <= '0;
            left <= '0;
            busy <= 1'b0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                div2 <= {den, 1'b0};
                rem  <= '0;
                quo  <= QW'({num, 1'b0}) + QW'(den);   // dividend 2a + b; quotient bits shift in
                left <= IW'(QW);
                busy <= 1'b1;
            end else if (busy) begin
                if (trial >= {1'b0, div2}) begin
                    rem <= VW'(trial - {1'b0, div2});
                    quo <= {quo[QW-2:0], 1'b1};
                end else begin
                    rem <= trial[VW-1:0];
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
