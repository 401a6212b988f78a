# A deliberate test bug: a checker that says PASS and then exits 1 (as one
# that crashes after its verdict would); tests/run.tcl must record it
# undecided, never a pass.
echo "PASS everything looks fine"
exit 1
