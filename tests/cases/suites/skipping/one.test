# ------------------------------------------------------------------------------
# one.test             Suite case with a skipped test
# ------------------------------------------------------------------------------
package require tcltest
tcltest::test pass-1 {} -body {expr {1 + 1}} -result 2
tcltest::test skip-1 {} -constraints knownBug -body {expr {1 + 1}} -result 2
tcltest::cleanupTests
