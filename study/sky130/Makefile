# switch study and input timing for madpas_dac2c on SKY130, results in build/study/sky130

SHELL := bash
.SHELLFLAGS := -eo pipefail -c

all:
	python3 -B run.py

# tables again from build/study/sky130/results.json, without ngspice
tables:
	python3 -B run.py --tables

# sizes.spice from params/sky130.toml
sizes:
	python3 -B sizes.py

# input timing on the schematic netlist of the whole cell
inputs:
	$(MAKE) -C ../.. netlist
	mkdir -p ../../build/study/sky130
	python3 -B inputs.py | tee ../../build/study/sky130/inputs.txt

# nominal and short MIM unit at tt, for the c12_short fault
MIM_SHORT := ../../build/study/sky130/mim_short
mim_short:
	rm -rf $(MIM_SHORT)
	mkdir -p $(MIM_SHORT)
	cp mim_short.sp $(MIM_SHORT)
	python3 -B -c 'import sys, pathlib, corners, simulate; \
		folder = pathlib.Path(sys.argv[1]); \
		(folder / "header.spice").write_text(corners.header("tt")); \
		names = ["cunit", "cabove", "cshort", "above_percent", "short_percent"]; \
		figures = simulate.figures_from_log(simulate.ngspice(folder, "mim_short.sp"), names, folder); \
		print("\n".join(f"{name} = {figures[name]:.6g}" for name in names))' $(MIM_SHORT) | tee $(MIM_SHORT)/mim_short.txt

clean:
	rm -rf ../../build/study/sky130

.PHONY: all tables sizes inputs mim_short clean
