* The frame and quiescent benches run the RTL with a hold of FRAME_HOLD_CYCLES periods (Makefile, default 3) in place
* of the product's 96. This is a testbench choice that saves simulation time: the frame rows do not test the
* hold, which the startup bench covers with the product count.
.model cosim_rtl d_cosim simulation="$ROOT/build/cosim/sequencer_cosim_frame.so" delay=10p
