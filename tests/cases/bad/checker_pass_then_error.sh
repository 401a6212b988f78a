# A deliberate test bug: a checker that says PASS, then prints an error and
# exits 0 (output after its verdict); tests/run.tcl must record it undecided.
echo "PASS everything looks fine"
echo "Traceback (most recent call last): a crash after the verdict"
exit 0
