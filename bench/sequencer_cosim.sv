// One input and one output vector around the test sequencer, for d_cosim.
// d_cosim gives the first node of an instance's vector to the most significant bit,
// so the bits run here in the order the deck lists the nodes.
`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic [2:0] control,   // tclk rst_n test_en
    output logic [9:0] status     // hold force0..force7 done
);

    logic       hold;
    logic       done;
    logic [7:0] force_sw;

    test_sequencer sequencer (
        .tclk    (control[2]),
        .rst_n   (control[1]),
        .test_en (control[0]),
        .hold    (hold),
        .force_sw(force_sw),
        .index   (),
        .done    (done)
    );

    assign status = {hold,
                     force_sw[0], force_sw[1], force_sw[2], force_sw[3],
                     force_sw[4], force_sw[5], force_sw[6], force_sw[7],
                     done};

endmodule
