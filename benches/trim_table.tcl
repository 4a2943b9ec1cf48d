# make trim: the trim search on transistors at the trim point of each process corner and of
# each mismatch sample, collected into benches/trim_codes.tsv.

source [file join [file dirname [info script]] .. tcl trimtable.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# corners and samples run at once, each in its own bench folder
set runs {
    trim_search {-j 3}
    trim_search_mismatch {--corner tt --samples 3 -j 3}
}
# with --collect the table is made from the bench folders of runs already finished
set collect [expr {"--collect" in $argv}]

# a pipe opened for reading cannot also send its output to a file, so the output is read
# here (a few lines, well inside the pipe buffer of the run read last) and kept in a log
set pipes {}
foreach {bench options} [expr {$collect ? {} : $runs}] {
    lappend pipes $bench [open "|signoff sim signoff/stage.toml $bench $options 2>@1" r]
}
set failed {}
foreach {bench pipe} $pipes {
    set output [read $pipe]
    if {[catch {close $pipe} message]} {
        lappend failed $bench
        puts "$bench failed: $message"
    }
    set log [open build/$bench.log w]
    puts -nonewline $log $output
    close $log
    puts [string trimright $output]
}

set rows {}
foreach folder [list \
        build/signoff/stage.sim.trim_search/spec/trim_search/tt \
        build/signoff/stage.sim.trim_search/spec/trim_search/slow \
        build/signoff/stage.sim.trim_search/spec/trim_search/fast \
        build/signoff/stage.sim.trim_search_mismatch/spec/trim_search_mismatch/tt_sample_1 \
        build/signoff/stage.sim.trim_search_mismatch/spec/trim_search_mismatch/tt_sample_2 \
        build/signoff/stage.sim.trim_search_mismatch/spec/trim_search_mismatch/tt_sample_3] {
    if {[catch {trimtable::read $folder/trim_row.tsv} found]} {
        lappend failed $folder
        puts "no trim row in $folder: $found"
        continue
    }
    lappend rows {*}$found
}
if {[llength $failed]} {
    puts "make trim: benches/trim_codes.tsv is left as it was"
    exit 1
}

set commit [exec git rev-parse --short HEAD]
if {[exec git status --porcelain -- xschem spice benches tcl] ne ""} { append commit "+changes" }
set how [expr {$collect ? "collected from finished runs" : "run"}]
trimtable::write benches/trim_codes.tsv $rows "make trim (benches/trim_table.tcl and benches/trim_search.tcl), $how at commit $commit"
puts "wrote benches/trim_codes.tsv"
