# misty-rail build and test
#
# make        size the line, build every netlist and layout, extract
#             them, fit on the extracted netlists, run the comparator
#             and dead time benches, and predict with the loop model
# make test   run the unit tests, the schematic benches and both
#             sign-off runs with the closed-loop benches, as CI does

TCLSH ?= tclsh
JOBS ?= $(shell nproc)

# Give signoff 18 slots whatever the cores
#
# Its fault run splits the slots evenly among the three faults, so 18
# runs quarter_power_pmos at all six corners at once, where 12 ran it
# in two rounds of four and two with cores idle. The slots past the
# cores share them, and each run counts its own processor time.
SIGNOFF_JOBS ?= 18
export PDK_ROOT ?= /opt/pdk

.PHONY: all extract bench benches benches-extracted schematic-predict reference startup test controller-signoff side unit signoff clean

# Size, build netlists and layouts, extract, then fit and predict
all:
	@start=$$(date +%s); \
	$(TCLSH) tool/mistyrail.tcl all --jobs $(JOBS) || exit 1; \
	echo "mistyrail all took $$(( $$(date +%s) - start )) s wall time"

# Extract the drawn cells, which the tool's all step does
extract: all

# Run the cell benches on the schematic and the extracted netlists
bench: extract
	$(MAKE) --no-print-directory benches benches-extracted

# Run the schematic benches on what is built already, as CI does
#
# The ramp comparator and dead time benches run in the tool's all step,
# since the loop model reads their tables.
benches:
	$(TCLSH) bench/stage_delay.tcl --jobs $(JOBS)
	$(TCLSH) bench/sample_dff.tcl --jobs $(JOBS) --compare
	$(TCLSH) bench/window.tcl --jobs $(JOBS)
	$(TCLSH) bench/modulator.tcl --jobs $(JOBS)
	$(TCLSH) bench/power_switch.tcl --jobs $(JOBS)

# Run the benches on the extracted cells, outside CI for its time
benches-extracted:
	$(TCLSH) bench/stage_delay.tcl --jobs $(JOBS) --compare --netlist extracted
	$(TCLSH) bench/sample_dff.tcl --jobs $(JOBS) --compare --netlist extracted
	$(TCLSH) bench/window.tcl --jobs $(JOBS) --netlist extracted
	$(TCLSH) bench/ramp_compare.tcl --jobs $(JOBS) --netlist extracted
	$(TCLSH) bench/dead_time.tcl --jobs $(JOBS) --netlist extracted

# Predict the schematic's orbits at the product's clocks
#
# The closed-loop benches and the reference runs simulate the
# controller's schematic, whose line is 3 to 5% faster than the
# extracted one, so they start from the loop model's orbit of the
# schematic fit at the clocks of build/predict, and the vout row
# compares with its mean.
schematic-predict: build/schematic/predict/orbit.csv

build/schematic/predict/orbit.csv: build/predict/predict.csv
	$(TCLSH) tool/mistyrail.tcl fit --netlist schematic --sizing build/sizing.tcl \
	  --build $(CURDIR)/build/schematic --jobs $(JOBS)
	$(TCLSH) tool/mistyrail.tcl predict --sizing build/sizing.tcl --build $(CURDIR)/build/schematic \
	  --clocks build/predict/predict.csv

# Name the long closed-loop reference runs, outside CI for their time
#
# A run is BENCH_CORNER_TAG. The tag main runs the deck's own settings,
# and the others the tolerance study, the pulse-count trade, a start at
# twice the predicted inductor current and one unbroken run. The runs
# of two and four pulses need orbits of that pulse count, which predict
# writes only for the sizing file's.
REFERENCE_CORNERS = tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot
REFERENCE_RUNS = \
	$(foreach corner,$(REFERENCE_CORNERS),regulate_$(corner)_main heavy_$(corner)_main \
	  reach_$(corner)_main step_$(corner)_main) \
	$(foreach corner,tt_hot ss_cold,regulate_$(corner)_cap01 regulate_$(corner)_reltol3cap1 \
	  regulate_$(corner)_reltol3cap5) \
	$(foreach corner,ss_hot tt_cold ff_hot,regulate_$(corner)_trap05) \
	regulate_ss_hot_pulses2 regulate_ss_hot_pulses4 regulate_tt_hot_start2 regulate_tt_hot_whole
REFERENCE_WINDOW_regulate = 36
REFERENCE_WINDOW_heavy = 20
REFERENCE_WINDOW_reach = 20
REFERENCE_WINDOW_step = "15 15 15"
REFERENCE_OPTIONS_main =
REFERENCE_OPTIONS_cap01 = --step 0.1
REFERENCE_OPTIONS_trap05 = --method trap
REFERENCE_OPTIONS_reltol3cap1 = --reltol 1e-3 --step 1
REFERENCE_OPTIONS_reltol3cap5 = --reltol 1e-3 --step 5
REFERENCE_OPTIONS_pulses2 = --pulses 2
REFERENCE_OPTIONS_pulses4 = --pulses 4
REFERENCE_OPTIONS_start2 = --start-scale 2
REFERENCE_OPTIONS_whole = --segment 100

# Run the reference runs on the schematic, make -j for several at once
reference: $(foreach run,$(REFERENCE_RUNS),build/reference/$(run)/figures.txt)

build/reference/%/figures.txt: | build/schematic/predict/orbit.csv
	@mkdir -p $(@D)
	$(TCLSH) bench/converter.tcl $(word 1,$(subst _, ,$*)) \
	  --corner $(word 2,$(subst _, ,$*))_$(word 3,$(subst _, ,$*)) --folder $(@D) \
	  --prediction build/schematic/predict \
	  --settle 0 --statistics --window $(REFERENCE_WINDOW_$(word 1,$(subst _, ,$*))) \
	  $(REFERENCE_OPTIONS_$(word 4,$(subst _, ,$*))) > $@.part 2> $(@D)/progress.txt
	mv $@.part $@

# Name the start-up runs from 0 V, outside CI for their time
#
# A run is MODE_CORNER and ends once the output is steady, or at
# STARTUP_STOP us. The runner empties the run's folder first, so its
# progress goes beside the folder.
STARTUP_RUNS = $(foreach corner,tt_cold ss_hot ff_cold,$(foreach mode,bang always adaptive,$(mode)_$(corner)))
STARTUP_STOP = 60

# Run the start-up runs on the schematic, make -j for several at once
startup: $(foreach run,$(STARTUP_RUNS),build/startup/$(run)/row.txt)

build/startup/%/row.txt:
	@mkdir -p build/startup
	$(TCLSH) bench/startup.tcl --mode $(word 1,$(subst _, ,$*)) \
	  --corner $(word 2,$(subst _, ,$*))_$(word 3,$(subst _, ,$*)) --stop $(STARTUP_STOP) \
	  --folder $(@D) > build/startup/$*.part 2> build/startup/$*.progress.txt
	mv build/startup/$*.part $@

# Run every test, the benches and both sign-off runs, and fail if any failed
#
# Run the unit tests, the cell benches and the bitcell's sign-off beside
# the controller's sign-off. They end within minutes, long before its
# fault run copies the project and build/. The cycle check stands in for
# the goals on the closed-loop benches' own figures, which signoff
# cannot read (signoff/pending).
test: extract build/schematic/predict/orbit.csv
	@status=0; \
	$(MAKE) --no-print-directory -k -j2 controller-signoff side || status=1; \
	$(TCLSH) bench/cycle_check.tcl build/signoff/controller || status=1; \
	echo "make test ended with status $$status"; \
	exit $$status

# Run the controller's sign-off
controller-signoff:
	@start=$$(date +%s); \
	status=0; \
	signoff run -j $(SIGNOFF_JOBS) signoff/controller.toml || status=1; \
	echo "signoff run signoff/controller.toml took $$(( $$(date +%s) - start )) s wall time"; \
	exit $$status

# Run the unit tests, the cell benches and the bitcell's sign-off
#
# Keep their output in build/test/side.log and print it at the end, so
# that it does not mix with the controller's sign-off.
side:
	@mkdir -p build/test
	@status=0; \
	{ \
	  start=$$(date +%s); \
	  $(TCLSH) tests/all.tcl || status=1; \
	  echo "unit tests took $$(( $$(date +%s) - start )) s wall time"; \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory benches || status=1; \
	  echo "benches took $$(( $$(date +%s) - start )) s wall time"; \
	  start=$$(date +%s); \
	  signoff run -j $(SIGNOFF_JOBS) signoff/bitcell.toml || status=1; \
	  echo "signoff run signoff/bitcell.toml took $$(( $$(date +%s) - start )) s wall time"; \
	} > build/test/side.log 2>&1; \
	echo "unit tests, cell benches and the bitcell's sign-off:"; \
	cat build/test/side.log; \
	exit $$status

# Run the unit tests alone
unit:
	$(TCLSH) tests/all.tcl

# Run both sign-off configurations alone
signoff: build/schematic/predict/orbit.csv
	signoff run -j $(SIGNOFF_JOBS) signoff/controller.toml
	signoff run -j $(SIGNOFF_JOBS) signoff/bitcell.toml

clean:
	rm -rf build
