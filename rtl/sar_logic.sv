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
            dacgo   <= 1'b0;
        end else begin
            decided <= {run, decided[7:1]};
            d       <= (capture & {8{outp}}) | (~capture & d);
            dacgo   <= ~dacgo;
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

endmodule
