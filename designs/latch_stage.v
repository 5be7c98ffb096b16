// Transparent latch stage for the mapping check: two bits held while enable is low
module latch_stage (
    input  wire       enable,
    input  wire [1:0] data,
    output reg  [1:0] held
);
    always @*
        if (enable)
            held = data;
endmodule
