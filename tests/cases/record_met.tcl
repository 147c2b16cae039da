puts "row harvest_typical, met: 176.7 nJ (at least 155.5) at tt"
puts "Not a sign-off. Runs in build/runs/example"
