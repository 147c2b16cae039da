puts "harvest tt: e_sece_nj=130.6"
puts stderr "Traceback: the run stopped"
exit 1
