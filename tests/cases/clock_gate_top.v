// One integrated clock gate between top-level ports, for reading a clock gate's Liberty back in OpenSTA
module clock_gate_top (input clock, input enable, output gated);
    sg13g2_lgcp_1 gate (.CLK(clock), .GATE(enable), .GCLK(gated));
endmodule
