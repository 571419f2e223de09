# Magic: the DRC of the cell loaded as the edit cell, in the library's style (kuplet::drc_style),
# as every Magic run that checks a layout does it (tcl/steps/drc.tcl, size_eval.tcl, block_drc.tcl;
# each sources kuplet.tcl first). magic_drc TAG prints, each line led by TAG (one word):
#   TAG style <name>      the style Magic reports after the check ('drc list style'), never the
#                         name asked for: flow::magic_drc_result holds it to kuplet::drc_style
#   TAG count <n>         error tiles ('drc list count total')
#   TAG rule <n> <why>    one line per rule that fired: its error boxes ('drc listall why')
proc magic_drc {tag} {
    drc style $kuplet::drc_style
    select top cell
    expand
    drc check
    drc catchup
    puts "$tag style [drc list style]"
    puts "$tag count [drc list count total]"
    foreach {why boxes} [drc listall why] { puts "$tag rule [llength $boxes] $why" }
}
