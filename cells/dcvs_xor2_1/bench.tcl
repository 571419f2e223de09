# bench.tcl -- bench settings for dcvs_xor2_1 (read by tcl/sim.tcl; also used by tcl/compare.tcl).
# Load on every output and the input ramp (0-100%, ideal source); the same for the kit cells.
set benchspec {load_ff 5.0 ramp_ps 100}
