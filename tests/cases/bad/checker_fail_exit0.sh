# A deliberate test bug: a checker that says FAIL and exits 0; tests/run.tcl
# must record it undecided (its exit does not say what its verdict says).
echo "FAIL something is wrong"
exit 0
