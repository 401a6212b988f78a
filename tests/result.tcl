# One line per check and item, read back by tests/summary.tcl:
#   build/results/<check>/<item>.res = "PASS|FAIL <seconds> <detail>"
proc result {dir check item ok seconds detail} {
    file mkdir [file join $dir $check]
    set fh [open [file join $dir $check $item.res.tmp] w]
    puts $fh [list [expr {$ok ? "PASS" : "FAIL"}] [format %.1f $seconds] $detail]
    close $fh
    file rename -force [file join $dir $check $item.res.tmp] [file join $dir $check $item.res]
}
