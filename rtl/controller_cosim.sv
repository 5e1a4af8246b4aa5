`timescale 1ns / 1ps

// d_cosim maps each vector to bridge nodes from its left bit, so the nodes of
// an instance are listed in the order of the concatenations below.
module controller_cosim (
    input  logic [9:0] inputs,
    output logic [7:0] outputs
);

    controller core (
        .clk_i      (inputs[9]),
        .clk_q      (inputs[8]),
        .ref_clk    (inputs[7]),
        .up         (inputs[6]),
        .dn         (inputs[5]),
        .en         (inputs[4]),
        .rst_n      (inputs[3]),
        .bit_tick   (inputs[2]),
        .settle     (inputs[1:0]),
        .div        (outputs[7]),
        .loop_closed(outputs[6]),
        .cp_en      (outputs[5]),
        .mute       (outputs[4]),
        .pd         (outputs[3]),
        .locked     (outputs[2]),
        .data       (outputs[1]),
        .data_valid (outputs[0])
    );

endmodule
