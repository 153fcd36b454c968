# ------------------------------------------------------------------------------
# one.test             Suite case with one failing test
# ------------------------------------------------------------------------------
package require tcltest
tcltest::test pass-1 {} -body {expr {1 + 1}} -result 2
tcltest::test fail-1 {} -body {expr {1 + 1}} -result 3
tcltest::cleanupTests
