# libread.tcl -- a Liberty reader for the checks that must not share code with the characterizer
# (tcl/charz.tcl writes the Liberty and the Verilog model; these read them): the independent bench
# (tests/libbench.tcl) and the Verilog model's delay check (tests/verilog_delays.tcl). It uses only
# tcl/kuplet.tcl's file helpers (slurp, rel, die, isnum), which the caller sources.
#   lib::parse_file PATH        the library group of a Liberty file as a node tree
#   lib::groups, complex, attr, arg0, nums, table   reading a node
#   lib::fcompile STR PINS, lib::feval E ASSIGN       Liberty boolean functions
#   lib::vectors PINS           every assignment of PINS (binary order)
# ---- Liberty reader ----------------------------------------------------------------------------
# A node is a dict: type (group|simple|complex), name, args (list of strings, quotes removed),
# value (simple attributes), body (list of nodes, groups), s/e (character range in the text, so
# that a damaged copy can be spliced without rewriting the rest of the file).
namespace eval lib {
    variable T {}
    variable P 0
    variable text ""
    variable file ""
}

proc lib::line {offset} {
    variable text
    return [expr {[regexp -all \n [string range $text 0 $offset]] + 1}]
}

proc lib::tokens {txt} {
    # comment | string | backslash-newline | punctuation | word | anything else (an error)
    set pat {/\*(?:[^*]|\*+[^*/])*\*+/|"(?:[^"\\\n]|\\.)*"|\\[ \t]*\r?\n|[(){}:;,]|[^\s(){}:;,"\\/]+|/|\S}
    set out {}
    foreach m [regexp -all -indices -inline $pat $txt] {
        lassign $m s e
        set t [string range $txt $s $e]
        set c [string index $t 0]
        if {[string match /\\** $t] && [string length $t] >= 4} continue
        if {$c eq "\\"} {
            if {[regexp {^\\[ \t]*\r?\n$} $t]} continue
        }
        if {$c eq "\""} {
            lappend out [list $s $e str [string range $t 1 end-1]]
        } elseif {[string length $t] == 1 && [string first $c "()\{\}:;,"] >= 0} {
            lappend out [list $s $e punct $t]
        } elseif {[regexp {^[^\s(){}:;,"\\/]+$} $t]} {
            lappend out [list $s $e word $t]
        } else {
            return -code error "unexpected '[string range $t 0 20]' at offset $s"
        }
    }
    return $out
}

proc lib::parse_file {path} {
    variable T; variable P; variable text; variable file
    if {![file readable $path]} { kuplet::die "[kuplet::rel $path]: Liberty file not found" }
    set file [kuplet::rel $path]
    set text [kuplet::slurp $path]
    if {[catch {set T [tokens $text]} err]} {
        regexp {offset (\d+)} $err -> off
        kuplet::die "$file:[line $off]: not Liberty: $err"
    }
    set P 0
    if {[catch {set body [stmts 0]} err]} { kuplet::die "$file: $err" }
    if {$P < [llength $T]} { kuplet::die "$file:[line [lindex $T $P 0]]: unexpected '[lindex $T $P 3]'" }
    set libs [lmap n $body { if {[dict get $n type] eq "group" && [dict get $n name] eq "library"} { set n } else continue }]
    if {[llength $libs] != 1} { kuplet::die "$file: expected one library group, found [llength $libs]" }
    return [lindex $libs 0]
}

proc lib::err {msg} {
    variable T; variable P
    set off [expr {$P < [llength $T] ? [lindex $T $P 0] : [string length $lib::text]}]
    return -code error "line [line $off]: $msg"
}

# statements until '}' (inside a group) or the end of the tokens
proc lib::stmts {depth} {
    variable T; variable P
    set out {}
    set n [llength $T]
    while {$P < $n} {
        lassign [lindex $T $P] s e kind val
        if {$kind eq "punct" && $val eq "\}"} {
            if {$depth == 0} { err "'\}' without a group" }
            return $out
        }
        if {$kind eq "punct" && $val eq ";"} { incr P; continue }
        if {$kind ne "word"} { err "expected a name, found '$val'" }
        set name $val
        incr P
        if {$P >= $n} { err "'$name' ends the file" }
        lassign [lindex $T $P] - - k2 v2
        if {$k2 eq "punct" && $v2 eq ":"} {
            incr P
            set parts {}
            while {$P < $n && !([lindex $T $P 2] eq "punct" && [lindex $T $P 3] in {; \}})} {
                lappend parts [lindex $T $P 3]; incr P
            }
            if {$P >= $n} { err "attribute '$name' has no ';'" }
            set end [lindex $T $P 1]
            if {[lindex $T $P 3] eq ";"} { incr P } else { set end [expr {[lindex $T [expr {$P - 1}] 1]}] }
            lappend out [dict create type simple name $name args {} value [join $parts " "] body {} s $s e $end]
        } elseif {$k2 eq "punct" && $v2 eq "("} {
            incr P
            set args {}; set cur {}; set have 0
            while {1} {
                if {$P >= $n} { err "'$name (' is not closed" }
                lassign [lindex $T $P] - - k3 v3
                incr P
                if {$k3 eq "punct" && $v3 eq ")"} break
                if {$k3 eq "punct" && $v3 eq ","} { lappend args [join $cur " "]; set cur {}; set have 0; continue }
                if {$k3 eq "punct"} { err "unexpected '$v3' in the arguments of '$name'" }
                lappend cur $v3; set have 1
            }
            if {$have || [llength $args]} { lappend args [join $cur " "] }
            set end [lindex $T [expr {$P - 1}] 1]
            if {$P < $n && [lindex $T $P 2] eq "punct" && [lindex $T $P 3] eq "\{"} {
                incr P
                set body [stmts [expr {$depth + 1}]]
                if {$P >= $n} { err "group '$name ([join $args ,])' is not closed" }
                set end [lindex $T $P 1]
                incr P
                lappend out [dict create type group name $name args $args value "" body $body s $s e $end]
            } else {
                if {$P < $n && [lindex $T $P 2] eq "punct" && [lindex $T $P 3] eq ";"} { set end [lindex $T $P 1]; incr P }
                lappend out [dict create type complex name $name args $args value "" body {} s $s e $end]
            }
        } else {
            err "expected ':' or '(' after '$name', found '$v2'"
        }
    }
    if {$depth > 0} { err "a group is not closed at the end of the file" }
    return $out
}

# children of a group: groups (or complex attributes) named NAME; the first simple attribute NAME
proc lib::groups {node name} {
    return [lmap c [dict get $node body] {
        if {[dict get $c type] eq "group" && [dict get $c name] eq $name} { set c } else continue }]
}
proc lib::complex {node name} {
    foreach c [dict get $node body] {
        if {[dict get $c type] eq "complex" && [dict get $c name] eq $name} { return $c }
    }
    return ""
}
proc lib::attr {node name {default ""}} {
    foreach c [dict get $node body] {
        if {[dict get $c type] eq "simple" && [dict get $c name] eq $name} { return [string trim [dict get $c value] "\""] }
    }
    return $default
}
proc lib::arg0 {node} { return [lindex [dict get $node args] 0] }
proc lib::nums {str what} {
    set out {}
    foreach x [regexp -all -inline {[^,\s]+} $str] {
        if {![kuplet::isnum $x]} { return -code error "$what: '$x' is not a number" }
        lappend out [expr {double($x)}]
    }
    return $out
}

# A table group (cell_rise, rise_power, ...) with its template: dict
#   tmpl, vars {variable_1 variable_2}, idx1, idx2 (the table's own, else the template's),
#   tidx1, tidx2 (the template's), values (list of rows), node
proc lib::table {libnode tnode what} {
    set tname [arg0 $tnode]
    set tmpl ""
    foreach kind {lu_table_template power_lut_template} {
        foreach g [groups $libnode $kind] { if {[arg0 $g] eq $tname} { set tmpl $g } }
    }
    if {$tname ne "scalar" && $tmpl eq ""} { return -code error "$what: template '$tname' is not defined" }
    set vars {}; set tidx {{} {}}
    if {$tmpl ne ""} {
        foreach k {1 2 3} {
            set v [attr $tmpl variable_$k]
            if {$v ne ""} { lappend vars $v }
        }
        foreach k {1 2} {
            set c [complex $tmpl index_$k]
            if {$c ne ""} { lset tidx [expr {$k - 1}] [nums [join [dict get $c args] ,] "$what template index_$k"] }
        }
    }
    set idx $tidx
    foreach k {1 2} {
        set c [complex $tnode index_$k]
        if {$c ne ""} { lset idx [expr {$k - 1}] [nums [join [dict get $c args] ,] "$what index_$k"] }
    }
    set vc [complex $tnode values]
    if {$vc eq ""} { return -code error "$what: no values" }
    set rows [lmap r [dict get $vc args] { nums $r "$what values" }]
    set n1 [llength [lindex $idx 0]]; set n2 [llength [lindex $idx 1]]
    if {[llength $vars] >= 2} {
        if {[llength $rows] != $n1} { return -code error "$what: [llength $rows] rows of values, index_1 has $n1" }
        foreach r $rows { if {[llength $r] != $n2} { return -code error "$what: a row of [llength $r] values, index_2 has $n2" } }
    } elseif {[llength $vars] == 1} {
        if {[llength $rows] != 1 || [llength [lindex $rows 0]] != $n1} { return -code error "$what: [llength [lindex $rows 0]] values, index_1 has $n1" }
    }
    return [dict create tmpl $tname vars $vars idx1 [lindex $idx 0] idx2 [lindex $idx 1] \
        tidx1 [lindex $tidx 0] tidx2 [lindex $tidx 1] values $rows node $tnode]
}

# ---- Liberty boolean functions -----------------------------------------------------------------
# Precedence (high to low): postfix ', prefix !, ^, & (also * and juxtaposition), | (also +).
# Compiled to a Tcl expression over the array v (v(PIN) = 0/1).
proc lib::fcompile {str pins} {
    set toks [regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\]\.]*|[01]|[!'^&*|+()]|\S} $str]
    set ::lib::ft $toks; set ::lib::fp 0; set ::lib::fpins $pins
    if {[catch {set e [f_or]} err]} { return -code error "function '$str': $err" }
    if {$::lib::fp < [llength $toks]} { return -code error "function '$str': unexpected '[lindex $toks $::lib::fp]'" }
    return $e
}
proc lib::f_peek {} { return [lindex $::lib::ft $::lib::fp] }
proc lib::f_or {} {
    set e [f_and]
    while {[f_peek] in {| +}} { incr ::lib::fp; set e "($e || [f_and])" }
    return $e
}
proc lib::f_and {} {
    set e [f_xor]
    while 1 {
        set t [f_peek]
        if {$t in {& *}} { incr ::lib::fp; set e "($e && [f_xor])"; continue }
        # juxtaposition: a factor follows directly
        if {$t ne "" && ($t in {( !} || [regexp {^[A-Za-z_01]} $t])} { set e "($e && [f_xor])"; continue }
        break
    }
    return $e
}
proc lib::f_xor {} {
    set e [f_unary]
    while {[f_peek] eq "^"} { incr ::lib::fp; set e "($e ^ [f_unary])" }
    return $e
}
proc lib::f_unary {} {
    if {[f_peek] eq "!"} { incr ::lib::fp; return "(![f_unary])" }
    set e [f_primary]
    while {[f_peek] eq "'"} { incr ::lib::fp; set e "(!$e)" }
    return $e
}
proc lib::f_primary {} {
    set t [f_peek]
    incr ::lib::fp
    if {$t eq "("} {
        set e [f_or]
        if {[f_peek] ne ")"} { return -code error "')' missing" }
        incr ::lib::fp
        return $e
    }
    if {$t in {0 1}} { return $t }
    if {[regexp {^[A-Za-z_]} $t]} {
        if {$t ni $::lib::fpins} { return -code error "'$t' is not an input pin ([join $::lib::fpins {, }])" }
        return "\$v($t)"
    }
    if {$t eq ""} { return -code error "ends early" }
    return -code error "unexpected '$t'"
}
# value of a compiled function for an assignment (dict pin -> 0/1)
proc lib::feval {e assign} {
    array set v $assign
    return [expr "($e) ? 1 : 0"]
}

# every assignment of the pins in PINS (binary order, first pin most significant)
proc lib::vectors {pins} {
    set n [llength $pins]
    set out {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set a {}
        for {set i 0} {$i < $n} {incr i} { lappend a [lindex $pins $i] [expr {($k >> ($n - 1 - $i)) & 1}] }
        lappend out $a
    }
    return $out
}
