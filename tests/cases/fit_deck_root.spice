fit deck: a model that names a file of the project through $ROOT

.model image_reader d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hadsece_seq.vvp"]
