# miss_and_error.tcl   test case for the runner: a listed miss, then an error
package require tcltest 2.5
namespace import -force tcltest::*
test known {a test that fails} -body {expr {1 + 1}} -result 3
error "this test file stops here"
