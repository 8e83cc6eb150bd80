# Verilog-A model

.PHONY: model

all: build/model/vco.osdi

model: build/model/vco.osdi

build/model/vco.osdi: model/vco.va
	mkdir -p build/model
	openvaf $< -o $@
