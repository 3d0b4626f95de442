# uxar flow

CORNER ?= tt
CELLS ?= sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__dlxtp_1
UXAR := target/release/uxar
export PDK_ROOT ?= /opt/pdk

.PHONY: all uxar netlists discover characterise library checks mapping pending signoff test

all: library

uxar:
	cargo build --release

# Extract the kit layouts with Magic, as sign-off simulates them
netlists:
	signoff extract signoff/uxar.toml $(CELLS)
	mkdir -p build/netlists
	for cell in $(CELLS); do cp build/extracted/$$cell.spice build/netlists/ || exit 1; done

discover: uxar
	for cell in $(CELLS); do $(UXAR) discover $$cell || exit 1; done

characterise: uxar netlists discover
	$(UXAR) characterise --corner $(CORNER) $(CELLS)

# Write, judge between grid points, and write again without the arcs that missed
library: characterise
	rm -f build/checks/unseen/$(CORNER).json
	$(UXAR) liberty --corner $(CORNER)
	$(UXAR) check unseen --corner $(CORNER)
	$(UXAR) liberty --corner $(CORNER)

checks: uxar
	$(UXAR) check capacitance --corner $(CORNER)

mapping:
	yosys -q -s synth/map.ys -l build/mapping.log
	sed -n "/Printing statistics/,/^Warnings/p" build/mapping.log

pending: uxar
	$(UXAR) check pending

signoff:
	signoff run signoff/uxar.toml

test: uxar
	cargo test --release --lib --tests
	$(MAKE) library
	$(MAKE) checks
	$(MAKE) mapping
	$(MAKE) pending
	$(MAKE) signoff
