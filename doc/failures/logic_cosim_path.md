# Path of the co-simulated controller

d_cosim loads the compiled Icarus model named in `sim_args` when ngspice reads the netlist. Two forms failed:

| form | where | result |
|---|---|---|
| `build/rtl/controller_cosim` (relative) | signoff run folder | "Unable to open input file", then a mismatch of 10 inputs against 0 and failed measures |
| `$ROOT/build/rtl/controller_cosim` | hand run of ngspice | ngspice does not expand `$ROOT` and lowercases the string, so it looks for `$root/build/...` in the run folder |

The sourcepath that finds `.include` files is not searched for `sim_args`.

The deck names the model as `$ROOT/build/rtl/controller_cosim`, built by `make rtl`. signoff replaces `$ROOT` in the deck and in every file it inlines, including a `.subckt` in an included netlist, copies the model into the run folder and rewrites the argument to that copy. A hand run must replace `$ROOT` with the project root before ngspice reads the deck (tests/test_cosim.py does so), and the path that results must be in lower case, because ngspice lowercases it. An absolute path also works under signoff but breaks in a clone at another place.
