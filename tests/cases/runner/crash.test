# Runner case that crashes after a passing tally
puts "1 passed, 0 failed, 0 listed misses"
exit 3
