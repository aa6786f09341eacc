// =============================================================================
// sar_logic_reset_tb.sv -- unknown outputs after reset
// =============================================================================

`timescale 1ns / 1ps

module sar_logic_reset_tb;

    localparam real SETTLE_NS = 2.5;
    localparam real STEP_NS   = 6.5;

    // -------------------------------------------------------------------------
    // Device under test
    // -------------------------------------------------------------------------
    logic       samp_d;
    logic       rdy;
    logic       outp;
    logic       outn;
    wire  [6:0] ctlp;
    wire  [6:0] ctln;
    wire        ctld;
    wire        dacgo;
    wire  [7:0] d;
    wire        done;

    sar_logic dut (
        .samp_d (samp_d),
        .rdy    (rdy),
        .outp   (outp),
        .outn   (outn),
        .ctlp   (ctlp),
        .ctln   (ctln),
        .ctld   (ctld),
        .dacgo  (dacgo),
        .d      (d),
        .done   (done)
    );

    // -------------------------------------------------------------------------
    // Unknown bits
    // -------------------------------------------------------------------------
    logic [24:0] outputs;
    integer      unknown_outputs = 0;
    integer      unknown_before  = 0;

    assign outputs = {ctlp, ctln, ctld, dacgo, d, done};

    function automatic integer unknown_bits(input logic [24:0] value);
        integer count;
        count = 0;
        for (int bit_index = 0; bit_index < 25; bit_index++)
            count += (value[bit_index] === 1'bx || value[bit_index] === 1'bz) ? 1 : 0;
        return count;
    endfunction

    task automatic count_unknown(input string where);
        integer count;
        count = unknown_bits(outputs);
        unknown_outputs += count;
        $display("logic reset: %0d unknown output bits %s (ctlp=%b ctln=%b ctld=%b dacgo=%b d=%b done=%b)",
                 count, where, ctlp, ctln, ctld, dacgo, d, done);
    endtask

    task automatic step(input logic answer);
        outp = answer;
        outn = !answer;
        #(STEP_NS / 2);
        rdy = 1'b1;
        #(STEP_NS / 2);
        rdy = 1'b0;
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    // The first edges come before any reset, with an unknown comparator, so
    // the flops start unknown and stay so until samp_d rises.
    initial begin
        samp_d = 1'b0;
        rdy    = 1'b0;
        outp   = 1'bx;
        outn   = 1'bx;
        #(SETTLE_NS);
        step(1'bx);
        step(1'bx);
        unknown_before = unknown_bits(outputs);
        $display("logic reset: %0d unknown output bits before the first reset", unknown_before);

        // first reset
        samp_d = 1'b1;
        #(SETTLE_NS);
        count_unknown("in the first reset");
        #(10.0);
        samp_d = 1'b0;
        #(SETTLE_NS);
        count_unknown("after the sampling edge");

        // an unknown decision, then a reset in the conversion
        step(1'b1);
        step(1'bx);
        step(1'b0);
        $display("logic reset: %0d unknown output bits before the reset in the conversion",
                 unknown_bits(outputs));
        samp_d = 1'b1;
        #(SETTLE_NS);
        count_unknown("in a reset during a conversion");
        #(10.0);
        samp_d = 1'b0;
        #(SETTLE_NS);
        count_unknown("after the next sampling edge");

        // a reset with rdy high and the comparator unknown
        step(1'b0);
        outp = 1'bx;
        outn = 1'bx;
        rdy  = 1'b1;
        #(SETTLE_NS);
        samp_d = 1'b1;
        #(SETTLE_NS);
        count_unknown("in a reset with rdy high");
        rdy = 1'b0;
        #(SETTLE_NS);
        count_unknown("in the same reset after rdy falls");

        $display("result unknown_before %0d", unknown_before);
        $display("result unknown_outputs %0d", unknown_outputs);
        $display("result end");
        $finish;
    end

endmodule
