* test input: a node whose current balance has no solution, so the operating point cannot converge
* (model corner {{ corner }} named only to exercise the driver)
R1 a 0 1k
B1 a 0 I = v(a) > 0 ? 1 : -1
.control
op
echo "RESULT va $&v(a)"
.endc
.end
