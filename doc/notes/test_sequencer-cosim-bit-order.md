# Sequencer co-simulation: vector bit order

In the first d_cosim trial the sequencer never left reset and hold never rose on the
analog side. A trace inside the Verilog showed that d_cosim gives the first node of an
instance's input or output list to the most significant bit of the Verilog vector, so
tclk had landed on test_en and the outputs came out reversed.

Fix: the wrapper in the bench declares its bits in the order the deck lists the nodes
(tclk, rst_n, test_en in; hold, force0 to force7, done out), with a comment saying why.
