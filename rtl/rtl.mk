NGSPICE ?= ngspice
VERILATOR ?= verilator
YOSYS ?= yosys

RTL_SOURCES := rtl/davric_solve.sv rtl/davric_ctrl.sv rtl/davric_cosim.sv

# vlnggen names the library .so when no source ends in .v, stops on an inputs.h
# left in its folder and quits with status 0 on a failed build, so it runs in a
# fresh folder and the library is checked and renamed here
build/davric_ctrl.so: $(RTL_SOURCES)
	rm -rf build/davric_ctrl_vlnggen
	mkdir -p build/davric_ctrl_vlnggen
	cd build/davric_ctrl_vlnggen && $(NGSPICE) vlnggen $(addprefix ../../,$(RTL_SOURCES)) \
		> vlnggen.log 2>&1
	test -f build/davric_ctrl_vlnggen/.so || (cat build/davric_ctrl_vlnggen/vlnggen.log; false)
	mv build/davric_ctrl_vlnggen/.so $@

.PHONY: rtl-lint
rtl-lint:
	$(VERILATOR) --lint-only -Wall --top-module davric_ctrl rtl/davric_solve.sv rtl/davric_ctrl.sv
	$(VERILATOR) --lint-only -Wall --top-module davric_cosim $(RTL_SOURCES)
	mkdir -p build
	$(YOSYS) -q -p "read_slang rtl/davric_solve.sv rtl/davric_ctrl.sv; synth -top davric_ctrl; check -assert; \
		select -assert-none t:\$$_DLATCH_*; tee -q -o build/davric_ctrl_stat.txt stat"
	grep -E "^ +[0-9]+ +cells" build/davric_ctrl_stat.txt
