puts "harvest tt: e_sece_nj=130.6"
puts "row harvest_typical, missed: 130.6 nJ (at least 155.5) at tt"
puts "Not a sign-off. Runs in build/runs/example"
exit 1
