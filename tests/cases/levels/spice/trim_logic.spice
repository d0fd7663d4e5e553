* Logic wrapper
.model image d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/trim_search.vvp"]
