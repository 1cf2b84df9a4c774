# Training testbench kept a stale executable

After a change to the C cases, `make build/tb/Vtrain` rebuilt build/tb/libtrain.a and ran Verilator again, but build/tb/Vtrain kept the old code. The logic bench then stopped on a case that the new code had (`sw_start: no case named 'trim_fail'`).

**Cause.** The makefile that Verilator writes links the archive but does not list it as a prerequisite, so a newer archive alone never relinks the executable.

**Fix.** The rule in tb/build.mk deletes build/tb/Vtrain before it calls Verilator, so every rebuild links again.
