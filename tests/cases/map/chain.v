// Inverter and buffer chains for the Yosys mapping check
module chain (
    input  wire a,
    input  wire b,
    input  wire c,
    output wire a_inverted,
    output wire b_copy,
    output wire c_copy,
    output wire c_inverted
);

    // three inverters
    wire a_1 = ~a;
    wire a_2 = ~a_1;
    assign a_inverted = ~a_2;

    // two inverters
    wire b_1 = ~b;
    assign b_copy = ~b_1;

    // four inverters, tapped after the third
    wire c_1 = ~c;
    wire c_2 = ~c_1;
    wire c_3 = ~c_2;
    assign c_copy = ~c_3;
    assign c_inverted = c_3;

endmodule
