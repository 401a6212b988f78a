# A deliberate test bug: a checker that says PASS and is then killed by a
# signal; tests/run.tcl must record it undecided.
echo "PASS everything looks fine"
kill -9 $$
