// Reset test of the test sequencer in Icarus, from unknown registers
`timescale 1ns / 1ps

module sequencer_reset;

    localparam real HALF_PERIOD_NS = 62.5;
    localparam int RESET_CYCLES = 4;
    localparam int EDGES_AFTER_RESET = 4;

    // One sequencer for each level of test_en during reset (0, 1 and X). Each keeps its
    // own registers, so every one starts from Icarus's unknown power-up state.
    localparam int CASES = 3;

    logic tclk = 1'b0;
    logic rst_n;
    logic [CASES-1:0] test_en;

    logic       hold     [CASES];
    logic [7:0] force_sw [CASES];
    logic [2:0] index    [CASES];
    logic       done     [CASES];

    for (genvar k = 0; k < CASES; k++) begin : level
        test_sequencer sequencer (
            .tclk    (tclk),
            .rst_n   (rst_n),
            .test_en (test_en[k]),
            .hold    (hold[k]),
            .force_sw(force_sw[k]),
            .index   (index[k]),
            .done    (done[k])
        );
    end

    always #(HALF_PERIOD_NS) tclk = ~tclk;

    int unknowns = 0;

    function automatic int unknown_bits(input logic [7:0] value, input int width);
        int count = 0;
        for (int bit_index = 0; bit_index < width; bit_index++)
            if ($isunknown(value[bit_index])) count++;
        return count;
    endfunction

    task automatic check(input string moment);
        int found;
        for (int k = 0; k < CASES; k++) begin
            found = unknown_bits({7'b0, hold[k]}, 1) + unknown_bits(force_sw[k], 8)
                  + unknown_bits({5'b0, index[k]}, 3) + unknown_bits({7'b0, done[k]}, 1);
            if (found > 0)
                $display("unknown: %0d output bits %s with test_en %b in reset (hold %b force_sw %b index %b done %b)",
                         found, moment, test_en[k], hold[k], force_sw[k], index[k], done[k]);
            unknowns += found;
        end
    endtask

    initial begin
        test_en = 3'bx10;

        // reset from power-up, before the first clock edge
        #1 rst_n = 1'b0;
        #1 check("as reset is asserted");

        repeat (RESET_CYCLES) @(posedge tclk);
        #1 check("in reset after clock edges");

        // release between edges, away from the clock
        @(negedge tclk);
        rst_n = 1'b1;
        #1 check("at the release of reset");

        for (int edge_index = 1; edge_index <= EDGES_AFTER_RESET; edge_index++) begin
            @(posedge tclk);
            #1 check($sformatf("after edge %0d out of reset", edge_index));
        end

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
