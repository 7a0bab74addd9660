.model cosim_rtl d_cosim simulation="$ROOT/build/cosim/sequencer_cosim.so" delay=10p
