# file_error.tcl   test case for the runner: a test file that stops with an error
package require tcltest 2.5
namespace import -force tcltest::*
test passes {a test that passes} -body {expr {1 + 1}} -result 2
error "this test file stops here"
