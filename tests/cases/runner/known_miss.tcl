# known_miss.tcl   test case for the runner: one pass and one failing test
package require tcltest 2.5
namespace import -force tcltest::*
test passes {a test that passes} -body {expr {1 + 1}} -result 2
test known {a test that fails} -body {expr {1 + 1}} -result 3
cleanupTests
