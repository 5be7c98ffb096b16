// Latch stage for the mapping check: two bits, transparent while enable_n is low, cleared while
// reset_n is low
module reset_latch (
    input  wire       enable_n,
    input  wire       reset_n,
    input  wire [1:0] data,
    output reg  [1:0] stored
);
    always @*
        if (!reset_n)
            stored = 2'b00;
        else if (!enable_n)
            stored = data;
endmodule
