# product_copy.tcl -- copies of the product with a deliberate test bug patched in, for the tests
# that must show a step fails when its own code is wrong (sourced by tests/drc_style.tcl and
# tests/block_plants.tcl, after tcl/flow.tcl). The product is never switched: each patch is
# written into its copy only, with a first line saying it is a deliberate test bug.
#
#   product_copy DIR PATCH   DIR/src: a copy of tcl/, cells/ and spec.tcl with PATCH (a key of
#                            product_patches, "" for none) applied; returns DIR. Its steps run as
#                            `env KUPLET_BUILD=DIR/build tclsh DIR/src/tcl/...`.

# {file old new what}: the copy's FILE holds OLD once, which becomes NEW; WHAT says what it does.
set product_patches [dict create \
    fast-asked {tcl/steps/magic_drc.tcl {drc style $kuplet::drc_style} {drc style drc(fast)}
        "the Magic DRC procedure asks for drc(fast) instead of the library's style"} \
    fast-library {tcl/kuplet.tcl {variable drc_style drc(full)} {variable drc_style drc(fast)}
        "the library's DRC style (kuplet::drc_style) is drc(fast), which its reader then expects"}]

proc product_copy {d patch} {
    global product_patches
    file delete -force $d
    file mkdir [file join $d src]
    foreach f {tcl cells spec.tcl} { file copy [file join [kuplet::root] $f] [file join $d src $f] }
    if {$patch eq ""} { return $d }
    lassign [dict get $product_patches $patch] file old new what
    set path [file join $d src $file]
    set text [kuplet::slurp $path]
    if {[string first $old $text] < 0 || [string first $old $text] != [string last $old $text]} {
        flow::verdict 0 "the patch $patch finds '$old' not exactly once in $file"
    }
    kuplet::write_atomic $path "# DELIBERATE TEST BUG (tests/product_copy.tcl, $patch), in this copy only: $what.\n[string map [list $old $new] $text]"
    return $d
}
