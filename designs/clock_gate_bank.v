// Register bank for the mapping check: four bits with an active-low reset, loaded on the rising clock
// only while load is high, so Yosys gates their clock with one integrated clock gate
module clock_gate_bank (
    input  wire       clock,
    input  wire       reset_n,
    input  wire       load,
    input  wire [3:0] data,
    output reg  [3:0] stored
);
    always @(posedge clock or negedge reset_n)
        if (!reset_n)
            stored <= 4'b0000;
        else if (load)
            stored <= data;
endmodule
