# switch study for madpas_dac2c on SKY130, results in build/study/sky130

all:
	python3 -B run.py

clean:
	rm -rf ../../build/study/sky130

.PHONY: all clean
