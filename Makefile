# misty-rail build and test
#
# make        build every netlist and layout for the default rail
# make test   run the unit tests and both sign-off runs

TCLSH ?= tclsh
export PDK_ROOT ?= /opt/pdk

.PHONY: all test unit signoff clean

# Build netlists and layouts
all:
	$(TCLSH) tool/mistyrail.tcl all

# Run every test, then both sign-off runs, and fail if any failed
test: all
	@status=0; \
	$(TCLSH) tests/all.tcl || status=1; \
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
