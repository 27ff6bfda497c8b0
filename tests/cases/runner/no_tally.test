# Runner case that prints no tally
puts "this suite stops before its tally"
