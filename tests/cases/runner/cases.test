# one passing and two failing cases for the runner's own tests
test runner-pass {passes} -body {expr {1 + 1}} -result 2
test runner-listed {fails, and is listed as a miss} -body {expr {1 + 1}} -result 3
test runner-unlisted {fails, and is not listed} -body {expr {2 + 2}} -result 5
