# Controller port named ref

The reference input of the controller is named `ref` in the block table, but `ref` is a SystemVerilog keyword (an argument direction). Icarus with `-g2012` stopped with a syntax error at the port list and at every `posedge ref`.

The RTL port is `ref_clk`. The analog netlist keeps the node name `ref`, because d_cosim connects by position in the wrapper's input vector (`inputs[7]` of `controller_cosim`), not by name. A flow script or constraint file must name the clock `ref_clk`.
