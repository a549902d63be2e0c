// yamaq_div3: divide-by-three readout of the event clock EVT (port CLK).
//
// A twisted ring of three flip-flops, self-correcting:
//   D1 = not Q3 and (Q1 or not Q2),  D2 = Q1,  D3 = Q2
// Legal states (Q1 Q2 Q3): 000 100 110 111 011 001; exactly one flip-flop
// changes per CLK rise, and OUT = Q3 changes once every three events. The D1
// term returns the two illegal states to the ring (010 -> 001, 101 -> 010).
// RES = {Q2, Q1} is the residue that the host reads with OUT.
//
// Reset: ENA is low from PD until the first CLK fall after PD is released,
// and holds the ring at 000 while low, so the arming cycle that follows
// every release (one EVT pulse from the hold-off's arming reset) counts
// nothing. The host rebuilds the count as N = 3 E + r, with E the OUT
// transitions from PD release until PD next rises and
// r = (Q1 xor Q3) + (Q2 xor Q3).
module yamaq_div3 (
    input  logic CLK,   // EVT from the hold-off block
    input  logic PD,    // power-down, active high
    output logic OUT,   // Q3, to the pad
    output logic RES1,  // Q2
    output logic RES0   // Q1
);
    logic ena;
    logic q1, q2, q3;

    // enable: cleared by PD, set at the first CLK fall after release
    always_ff @(negedge CLK or posedge PD) begin
        if (PD) ena <= 1'b0;
        else    ena <= 1'b1;
    end

    // the ring, cleared while ena is low
    always_ff @(posedge CLK or negedge ena) begin
        if (!ena) begin
            q1 <= 1'b0;
            q2 <= 1'b0;
            q3 <= 1'b0;
        end else begin
            q1 <= ~q3 & (q1 | ~q2);
            q2 <= q1;
            q3 <= q2;
        end
    end

    assign OUT  = q3;
    assign RES1 = q2;
    assign RES0 = q1;
endmodule
