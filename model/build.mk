# Lane model: sources for the logic's testbench, and the model's own waveform testbench

MODEL_SV := model/model_pkg.sv model/rx_transfer.sv model/rx_channel.sv model/rx_ctle.sv model/rx_tra.sv \
            model/rx_summer.sv model/rx_slicer.sv model/rx_demux.sv model/rx_model.sv
MODEL_C := model/params.c

BUILD_TARGETS += build/model/Vwave

build/model/Vwave: $(MODEL_SV) $(MODEL_C) model/tb_wave.sv model/tb_wave.cpp model/build.mk
	mkdir -p build/model
	verilator --cc --exe --build -j 1 -O2 --top-module tb_wave -Mdir build/model/obj \
		-CFLAGS -O2 -o ../Vwave $(MODEL_SV) model/tb_wave.sv $(abspath $(MODEL_C)) $(abspath model/tb_wave.cpp)
