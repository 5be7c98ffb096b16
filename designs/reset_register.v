// Register for the mapping check: two bits on the rising clock, cleared while reset_n is low
module reset_register (
    input  wire       clock,
    input  wire       reset_n,
    input  wire [1:0] data,
    output reg  [1:0] stored
);
    always @(posedge clock or negedge reset_n)
        if (!reset_n)
            stored <= 2'b00;
        else
            stored <= data;
endmodule
