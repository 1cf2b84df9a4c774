# The logic builds nothing of its own: tb/build.mk compiles rtl/*.sv into the training testbench
