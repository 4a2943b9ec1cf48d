package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl trimtable.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

test table-lookup {the row of a corner and seed is found with its codes} -body {
    set rows [trimtable::read [file join $cases trim_codes.tsv]]
    set row [trimtable::lookup $rows slow none 0123abcd]
    list [dict get $row dly] [dict get $row gain] [llength $rows]
} -result {11 19 3}

test table-sample {a sample is told from its corner by its seed} -body {
    set rows [trimtable::read [file join $cases trim_codes.tsv]]
    dict get [trimtable::lookup $rows tt 2 89abcdef] dly
} -result {17}

test table-missing {a corner with no row fails} -body {
    trimtable::lookup [trimtable::read [file join $cases trim_codes.tsv]] fast none 0123abcd
} -returnCodes error -match glob -result {*no codes for corner fast*}

test table-stale {codes found on other netlists fail} -body {
    trimtable::lookup [trimtable::read [file join $cases trim_codes.tsv]] slow none ffffffff
} -returnCodes error -match glob -result {*other netlists*}

test table-garbled {a row with a code outside the bank fails} -body {
    trimtable::read [file join $cases trim_codes_garbled.tsv]
} -returnCodes error -match glob -result {*dly code '32'*}

test table-round {a written table reads back the same} -body {
    set rows [trimtable::read [file join $cases trim_codes.tsv]]
    set path [file join [temporaryDirectory] trim_round.tsv]
    trimtable::write $path $rows "tests/trimtable.test"
    set back [trimtable::read $path]
    file delete $path
    expr {$back eq $rows}
} -result {1}

test table-unreadable {a missing table fails} -body {
    trimtable::read [file join $cases no_such_table.tsv]
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
