* harness of a test deck
.model controller d_cosim simulation = "$ROOT/build/cosim/controller.so"
.include top_cell.spice
