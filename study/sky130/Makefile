# switch study and input timing for madpas_dac2c on SKY130, results in build/study/sky130

SHELL := bash
.SHELLFLAGS := -eo pipefail -c

all:
	python3 -B run.py

# input timing on the schematic netlist of the whole cell
inputs:
	$(MAKE) -C ../.. netlist
	mkdir -p ../../build/study/sky130
	python3 -B inputs.py | tee ../../build/study/sky130/inputs.txt

clean:
	rm -rf ../../build/study/sky130

.PHONY: all inputs clean
