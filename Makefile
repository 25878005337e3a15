# ovecal build

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := ovecal_bootsw ovecal_cdac_array ovecal_cdac_driver ovecal_comparator ovecal_ddac

.PHONY: all netlists

all: netlists cosim model layout

netlists: $(CELLS:%=build/xschem/%.spice)

# netlist one leaf cell as a subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# controller library for ngspice d_cosim; vlnggen takes only .v names
# -O2 in place of -Os took 5% off a 1.2 us whole-circuit run and wrote the same waveforms
.PHONY: cosim
cosim: build/cosim/ovecal_ctrl_cosim.so

build/cosim/ovecal_ctrl_cosim.so: rtl/ovecal_ctrl.sv spice/ovecal_ctrl_cosim.sv
	@rm -rf build/cosim && mkdir -p build/cosim
	cp spice/ovecal_ctrl_cosim.sv build/cosim/ovecal_ctrl_cosim.v
	cp rtl/ovecal_ctrl.sv build/cosim/ovecal_ctrl.v
	cd build/cosim && ngspice vlnggen -- -sv --top-module ovecal_ctrl_cosim -GREPEATS=1 $(MODEL_CFLAGS) -MAKEFLAGS OPT_SLOW=-O2 ovecal_ctrl_cosim.v ovecal_ctrl.v > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat build/cosim/vlnggen.log; echo "vlnggen built no library"; exit 1; }
	@grep -o 'VL_[A-Z0-9]*(&[a-z]*' build/cosim/ovecal_ctrl_cosim_obj_dir/Vlng.h | sed 's/.*&//' | tr '\n' ' ' | grep -qx 'in control status ' || { echo "the library's port order is not in control status"; rm -f $@; exit 1; }

# capacitor array layout, drawn by Magic in batch
.PHONY: layout
layout: build/layout/ovecal_cdac_array.gds

build/layout/ovecal_cdac_array.gds: layout/ovecal_cdac_array.tcl
	@mkdir -p build/layout
	@rm -f $@ build/layout/ovecal_cdac_array.mag
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ovecal_cdac_array.tcl < /dev/null > build/layout/magic.log 2>&1 || { cat build/layout/magic.log; exit 1; }
	@grep -E '^ovecal_cdac_array: ' build/layout/magic.log || { cat build/layout/magic.log; echo "magic did not finish the layout"; rm -f $@; exit 1; }
	@test -f $@ || { echo "magic wrote no GDS"; exit 1; }

# tests: Python package, controller testbench, then the sign-off runs of both configurations
.PHONY: test sine clean

test: all
	python3 -m pytest -q tests
	python3 benches/logic.py
	@mkdir -p build
	signoff run signoff/ovecal_cdac_array.toml 2>&1 | tee build/signoff_array.log
	signoff run signoff/ovecal.toml 2>&1 | tee build/signoff.log
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@tail -n 1 build/signoff_array.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

# the main job: a near-Nyquist sine through the whole circuit at tt
sine: all
	signoff sim signoff/ovecal.toml sine --corner tt

clean:
	rm -rf build

# real-number model with the controller for the model bench
# Compile the generated C++ at -O2 in place of Verilator's -Os, which takes about 40% less CPU and gives
# the same records.
MODEL_CFLAGS := -MAKEFLAGS OPT_FAST=-O2 -MAKEFLAGS OPT_GLOBAL=-O2

.PHONY: model
model: build/model/ovecal_model build/model_single/ovecal_model

build/model/ovecal_model: model/ovecal_model.sv rtl/ovecal_ctrl.sv
	@mkdir -p build/model
	verilator --binary --timing --no-sched-zero-delay -O3 -j 2 $(MODEL_CFLAGS) --top-module ovecal_model -Mdir build/model -o ovecal_model model/ovecal_model.sv rtl/ovecal_ctrl.sv > build/model/verilator.log 2>&1 || { cat build/model/verilator.log; exit 1; }

# the same with one calibration repeat, as in the whole-circuit benches
build/model_single/ovecal_model: model/ovecal_model.sv rtl/ovecal_ctrl.sv
	@mkdir -p build/model_single
	verilator --binary --timing --no-sched-zero-delay -O3 -j 2 $(MODEL_CFLAGS) --top-module ovecal_model -GREPEATS=1 -Mdir build/model_single -o ovecal_model model/ovecal_model.sv rtl/ovecal_ctrl.sv > build/model_single/verilator.log 2>&1 || { cat build/model_single/verilator.log; exit 1; }

# block benches at the crossings of the supply and temperature ranges, outside CI
.PHONY: crossings
crossings: all
	@mkdir -p build
	signoff run crossings/ovecal_crossings.toml -j 2 2>&1 | tee build/crossings.log
	@tail -n 1 build/crossings.log | grep -Eq '^SIGNOFF PASS( |$$)'
