// Four-bit adder with its sum multiplexed against a bitwise equality.
module adder_mux (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       c_in,
    input  wire       sel,
    output wire [4:0] y
);

    wire [4:0] sum   = a + b + c_in;
    wire [4:0] equal = {c_in, a ~^ b};

    assign y = sel ? sum : equal;

endmodule
