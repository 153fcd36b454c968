# ------------------------------------------------------------------------------
# one.test             Suite case that stops before its summary
# ------------------------------------------------------------------------------
puts "started"
exit 0
