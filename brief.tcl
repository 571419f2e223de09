# brief.tcl -- every part of the brief (DEVELOPERS.md: the mission, the build order, the next
# release, the proofs and planted faults CI signs off), each with the CI jobs of tests/run.tcl that
# prove it built and passing. tcl/brief.tcl judges them after every other job of make test:
# a part is met when every job it names ran and passed; then its row (id brief/<part>) must not be
# in SHORTFALLS.md, and while it is not met the row must be there. So the unmet list holds the
# whole brief, and a row goes only when the jobs that prove the part pass.
#
#   part ID cell WHAT [CELL]   or   part ID jobs WHAT JOBS
#   cell        a library cell, cells/<CELL> (CELL defaults to ID): every per-cell sign-off job of tests/run.tcl
#               (brief::cell_jobs: netlist, layout, both DRCs, LVS, extraction, LEF, GDS view,
#               views from one layout, not a kit cell, simulation against the Verilog model,
#               the kit comparison, characterization and the independent bench at every corner
#               of spec.tcl) and the routed block's sign-off (block/signoff, which places every
#               library cell)
#   jobs        the jobs named in JOBS (exact names); a part whose jobs do not exist yet is unmet
# The cell and job names of parts not yet built are the ones the issue that builds the part is to
# use; that issue may rename them here, in the same commit as the cell or the jobs.
# ci/hour: no job holds make test to the hour yet (tests/run.tcl prints its wall and CPU seconds
# and nothing judges them), so the part stays unmet until a job ci/hour does.
set brief {
    part dcvs_and2_1   cell "release-1 cell dcvs_and2_1 (X = A&B, Y = !(A&B))"
    part dcvs_mux2_1   cell "release-1 cell dcvs_mux2_1 (asymmetric select: X = S ? A1 : A0, Y = !X)"
    part dcvs_xor2_1   cell "release-1 cell dcvs_xor2_1 (X = A^B, Y = !(A^B))"
    part sdff_1        cell "release-1 cell sdff_1: mux-D scan flip-flop, double height (5.44 um, unithddbl)"
    part dcvs_and2_2   cell "release-1 cell dcvs_and2_2"
    part dcvs_and3_1   cell "release-1 cell dcvs_and3_1"
    part dcvs_ao21_1   cell "release-1 cell dcvs_ao21_1"
    part dcvs_xor2_2   cell "release-1 cell dcvs_xor2_2"
    part dcvs_xor3_1   cell "release-1 cell dcvs_xor3_1"
    part dcvs_maj3_1   cell "release-1 cell dcvs_maj3_1"
    part dcvs_mux2_2   cell "release-1 cell dcvs_mux2_2"
    part dcvs_mux4_1   cell "release-1 cell dcvs_mux4_1"
    part sdff_2        cell "release-1 cell sdff_2 (double height)"
    part sdffr_1       cell "release-1 cell sdffr_1: scan flop with reset (double height)"
    part register      jobs "8-bit scan-chained register with xor2 parity, routed in OpenROAD and signed off (both DRCs, LVS), gate-level simulation" \
        {register/run register/signoff register/gatesim register/sta}
    part block/sequential jobs "sequential cells in the routed block, with their Liberty arcs (rails check, post-route STA)" \
        {block/signoff block/rails block/sta sdff_1/libcheck}
    part release2/clocked-scan-flop  cell "release 2: clocked-scan flop (system and scan clocks)" csff_1
    part release2/lssd-latch         cell "release 2: LSSD double latch (system, A and B clocks)" lssd_1
    part release2/enhanced-scan-flop cell "release 2: enhanced-scan flop (an extra latch holding a second vector)" esff_1
    part release2/current-mode-mux   cell "release 2: current-mode mux (tail bias on met2, never on the shared rails)" cmmux2_1
    part release2/current-mode-xor   cell "release 2: current-mode xor (tail bias on met2, never on the shared rails)" cmxor2_1
    part release2/monte-carlo        jobs "release 2: make target running 200-sample Monte Carlo of Tcq+Tsu (mean and sigma reported and compared, never a pass mark)" {mc/sdff_1}
    part proof/chain-111   jobs "three extracted sdff_1 shift in 111, capture once, shift out, at tt and ss; Icarus agrees on the Verilog model" \
        {sdff_1/chain/tt sdff_1/chain/ss sdff_1/chain/icarus}
    part proof/energy      jobs "switching energy compared with C*Vdd^2*f*alpha from the extracted capacitance" {register/energy}
    part fault/sdff_1-d-si-swap        jobs "planted fault: D and SI swapped on sdff_1, caught by LVS and by the chain" {sdff_1/fault/d-si-swap}
    part fault/dcvs_xor2_1-pair-gate-cut jobs "planted fault: the gate tie of one cross-coupled pfet cut in dcvs_xor2_1" {dcvs_xor2_1/fault/pair-gate-cut}
    part fault/dcvs_mux2_1-a0-a1-swap  jobs "planted fault: the two data inputs of an asymmetric cell swapped (A0/A1 of dcvs_mux2_1)" {dcvs_mux2_1/fault/a0-a1-swap}
    part ci/hour jobs "make test rebuilds and signs off the whole library within 60 minutes on 2 cores" {ci/hour}
}
