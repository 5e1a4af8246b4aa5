`timescale 1ns / 1ps

// d_cosim maps each vector to bridge nodes from its left bit, so the nodes of
// an instance are listed in the order of the concatenations below.
// The analog side reads and drives the logic through kit inverters, so the
// prescaler clocks arrive inverted and most outputs leave inverted.
module controller_cosim (
    input  logic [9:0]  inputs,
    output logic [10:0] outputs
);

    logic div, loop_closed, cp_en, mute, pd, pfd_en;

    controller core (
        .clk_i      (~inputs[9]),
        .clk_q      (~inputs[8]),
        .ref_clk    (inputs[7]),
        .up         (inputs[6]),
        .dn         (inputs[5]),
        .en         (inputs[4]),
        .rst_n      (inputs[3]),
        .bit_tick   (inputs[2]),
        .settle     (inputs[1:0]),
        .div        (div),
        .loop_closed(loop_closed),
        .cp_en      (cp_en),
        .mute       (mute),
        .pd         (pd),
        .pfd_en     (pfd_en),
        .locked     (outputs[2]),
        .data       (outputs[1]),
        .data_valid (outputs[0])
    );

    assign outputs[10:3] = {~div, ~loop_closed, loop_closed, ~cp_en, ~mute, ~pd, pd, ~pfd_en};

endmodule
