# Training testbench: logic, model and C training code in one Verilator executable

VERILATOR ?= verilator
TB_CC ?= gcc
TB_DIR := build/tb
TB_VLTSTD := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)/include/vltstd

TB_RTL ?= $(wildcard rtl/*.sv)
TB_SV := tb/tb_train.sv
TB_MAIN := tb/main.cpp
TB_C := $(wildcard sw/*.c) tb/sw_dpi.c tb/tb_cases.c $(MODEL_C)
TB_H := $(wildcard sw/*.h tb/*.h)
TB_OBJ := $(patsubst %.c,$(TB_DIR)/c/%.o,$(TB_C))

# No host tuning (-march=native), because gcc 12.2 miscompiles under it on some hosts
TB_CFLAGS := -std=gnu11 -O2 -g -Wall -Wextra -Isw -Itb -I$(TB_VLTSTD)

$(TB_DIR)/c/%.o: %.c $(TB_H)
	@mkdir -p $(dir $@)
	$(TB_CC) $(TB_CFLAGS) -c $< -o $@

$(TB_DIR)/libtrain.a: $(TB_OBJ)
	rm -f $@
	ar rcs $@ $^

# Verilator's own makefile does not relink for a changed archive, so the old executable goes first
$(TB_DIR)/Vtrain: $(TB_RTL) $(MODEL_SV) $(TB_SV) $(TB_MAIN) $(TB_DIR)/libtrain.a tb/build.mk
	rm -f $@
	$(VERILATOR) --cc --exe --build -j 1 --top-module tb_train --prefix Vtrain \
	    -Mdir $(TB_DIR)/obj -o ../Vtrain -CFLAGS -O2 \
	    $(MODEL_SV) $(TB_RTL) $(TB_SV) $(abspath $(TB_MAIN)) $(abspath $(TB_DIR)/libtrain.a)

BUILD_TARGETS += $(TB_DIR)/Vtrain
