# misty-rail build and test
#
# make        size the line, build every netlist and layout, extract
#             them, and fit and predict on the extracted netlists
# make test   run the unit tests, the schematic benches and both
#             sign-off runs, as CI does

TCLSH ?= tclsh
JOBS ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk

.PHONY: all extract bench benches benches-extracted closed-loop test unit signoff clean

# Size, build netlists and layouts, extract, then fit and predict
all:
	$(TCLSH) tool/mistyrail.tcl all --jobs $(JOBS)

# Extract the drawn cells, which the tool's all step does
extract: all

# Run the cell benches on the schematic and the extracted netlists
bench: extract
	$(MAKE) --no-print-directory benches benches-extracted

# Run the schematic benches on what is built already, as CI does
benches:
	$(TCLSH) bench/stage_delay.tcl --jobs $(JOBS)
	$(TCLSH) bench/sample_dff.tcl --jobs $(JOBS) --compare
	$(TCLSH) bench/window.tcl --jobs $(JOBS)
	$(TCLSH) bench/modulator.tcl --jobs $(JOBS)
	$(TCLSH) bench/ramp_compare.tcl --jobs $(JOBS)
	$(TCLSH) bench/dead_time.tcl --jobs $(JOBS)
	$(TCLSH) bench/power_switch.tcl --jobs $(JOBS)

# Run the benches on the extracted cells, outside CI for its time
benches-extracted:
	$(TCLSH) bench/stage_delay.tcl --jobs $(JOBS) --compare --netlist extracted
	$(TCLSH) bench/sample_dff.tcl --jobs $(JOBS) --compare --netlist extracted
	$(TCLSH) bench/window.tcl --jobs $(JOBS) --netlist extracted
	$(TCLSH) bench/ramp_compare.tcl --jobs $(JOBS) --netlist extracted
	$(TCLSH) bench/dead_time.tcl --jobs $(JOBS) --netlist extracted

# Run the closed-loop benches through signoff, outside CI for their time
closed-loop: extract
	signoff run signoff/closed_loop.toml --only spec

# Run every test, the benches, then both sign-off runs, and fail if any failed
test: extract
	@status=0; \
	$(TCLSH) tests/all.tcl || status=1; \
	start=$$(date +%s); \
	$(MAKE) --no-print-directory benches || status=1; \
	echo "benches took $$(( $$(date +%s) - start )) s wall time"; \
	for config in controller bitcell; do \
	  start=$$(date +%s); \
	  signoff run signoff/$$config.toml || status=1; \
	  echo "signoff run signoff/$$config.toml took $$(( $$(date +%s) - start )) s wall time"; \
	done; \
	exit $$status

# Run the unit tests alone
unit:
	$(TCLSH) tests/all.tcl

# Run both sign-off configurations alone
signoff:
	signoff run signoff/controller.toml
	signoff run signoff/bitcell.toml

clean:
	rm -rf build
