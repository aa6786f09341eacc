// =============================================================================
// sar_logic.sv -- SAR register, DAC controls and handshake
// =============================================================================

module sar_logic (
    input  logic       samp_d,
    input  logic       rdy,
    input  logic       outp,
    input  logic       outn,
    output logic [6:0] ctlp,
    output logic [6:0] ctln,
    output logic       ctld,
    output logic       dacgo,
    output logic [7:0] d,
    output logic       done
);

    // -------------------------------------------------------------------------
    // Decided bits and stored decisions
    // -------------------------------------------------------------------------
    // decided is a thermometer filled from bit 7 down, one bit per rdy edge.
    // run is high whenever the flops are out of reset, so it serves as the
    // constant that enters at the top, and no tie cell is needed.
    logic [7:0] decided;
    logic [7:0] capture;
    logic       run;

    // One inverter serves every flop's reset and the dummy control.
    assign run = ~samp_d;

    assign capture = ~decided & {1'b1, decided[7:1]};

    always_ff @(posedge rdy or negedge run) begin
        if (!run) begin
            decided <= '0;
            d       <= '0;
        end else begin
            decided <= {run, decided[7:1]};
            d       <= (capture & {8{outp}}) | (~capture & d);
        end
    end

    assign done = decided[0];

    // -------------------------------------------------------------------------
    // DAC controls
    // -------------------------------------------------------------------------
    // A control high puts its bottom plates at vrefn. Decision k raises group
    // k-1 on the n side when d[k] is 1, on the p side when it is 0.
    assign ctlp = ~({7{samp_d}} | (decided[7:1] & ~d[7:1]));
    assign ctln = ~({7{samp_d}} | (decided[7:1] &  d[7:1]));
    assign ctld = run;

    // -------------------------------------------------------------------------
    // DAC strobe
    // -------------------------------------------------------------------------
    // dacgo is taken from the control nets themselves, so no edge of it can
    // come ahead of the control that moved. The module is kept whole through
    // synthesis so that the mapper cannot fold it back onto the flops.
    dac_strobe strobe (.armed(decided[7]), .ctlp(ctlp), .ctln(ctln), .dacgo(dacgo));

endmodule

// =============================================================================
// dac_strobe -- toggles once for every control that is lowered
// =============================================================================
// After the sampling edge a group is raised when one of its two controls is
// low. The groups are raised from 6 down to 0, one a decision, so the raised
// groups form a thermometer, and its parity changes with each decision
// through exactly one term below.
//
// armed (the first decided flag) holds the strobe low through reset and the
// sampling edge. There every control rises, the ctlp gates later than the
// ctln gates, and each group reads as raised for a moment. armed rises at the
// first rdy, ahead of the first control that it moves.
(* keep_hierarchy *)
module dac_strobe (
    input  logic       armed,
    input  logic [6:0] ctlp,
    input  logic [6:0] ctln,
    output logic       dacgo
);

    logic [6:0] raised;

    assign raised = ~(ctlp & ctln);
    assign dacgo  = armed & ((raised[6] & ~raised[5]) | (raised[4] & ~raised[3])
                           | (raised[2] & ~raised[1]) | raised[0]);

endmodule
