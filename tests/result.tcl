# One line per check and item, read back by tests/summary.tcl:
#   build/results/<check>/<item>.res = "PASS|FAIL|UNDECIDED <seconds> <detail> [<how>]"
# (how: the checker's exit status and its verdict line, from tests/run.tcl)
# and beside it <item>.cmd, the command that made it.
proc result_write {file text} {
    file mkdir [file dirname $file]
    set fh [open $file.tmp w]; puts $fh $text; close $fh
    file rename -force $file.tmp $file
}
proc result {dir check item status seconds detail {how {}}} {
    if {$status ni {PASS FAIL UNDECIDED}} { error "result: status '$status' is not PASS, FAIL or UNDECIDED" }
    set r [list $status [format %.1f $seconds] $detail]
    if {[llength $how]} { lappend r $how }
    result_write [file join $dir $check $item.res] $r
}
proc result_cmd {dir check item cmd} {
    result_write [file join $dir $check $item.cmd] $cmd
}
