# uxar flow

CORNER ?= tt
CELLS ?= sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__edfxtp_1 \
	sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dlclkp_1 sky130_fd_sc_hd__sdlclkp_4
UXAR := target/release/uxar
PROBES := storage_levels_hold_after_the_release delay_does_not_depend_on_the_edge_start clock_gate_inputs_have_a_quiet_capacitance_state
export PDK_ROOT ?= /opt/pdk

.PHONY: all uxar netlists models discover plan characterise library checks check-tests slowest-walk mapping pending signoff test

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

# Print the CI plan in core-seconds and stop before any simulation when it is over budget
plan: uxar netlists discover
	$(UXAR) plan --corner $(CORNER) $(CELLS)

# Build the corner's model set for the devices of the cells' netlists
models: uxar netlists
	$(UXAR) models --corner $(CORNER) $(CELLS)

characterise: uxar netlists discover models
	$(UXAR) characterise --corner $(CORNER) $(CELLS)

# Write, judge between grid points, and write again without the arcs that missed
library: characterise
	rm -f build/checks/unseen/$(CORNER).json
	$(UXAR) liberty --corner $(CORNER)
	$(UXAR) check unseen --corner $(CORNER)
	$(UXAR) liberty --corner $(CORNER)

# Run the checks and the tests that need the built cells
checks: uxar
	$(UXAR) check models --corner $(CORNER)
	$(UXAR) check capacitance --corner $(CORNER)
	$(UXAR) check walk --corner $(CORNER)
	$(UXAR) check wiring --corner $(CORNER)
	$(UXAR) check load --corner $(CORNER)
	$(UXAR) check hidden --corner $(CORNER)
	$(UXAR) check spread --corner $(CORNER)
	$(UXAR) check leakage --corner $(CORNER)
	$(UXAR) check reproduce --corner $(CORNER)
	for cell in $(CELLS); do $(UXAR) energy --corner $(CORNER) $$cell || exit 1; done
	$(MAKE) -j2 check-tests slowest-walk $(addprefix probe-,$(PROBES))

check-tests:
	cargo test --release --test flow --test walk --test leakage --test power --test opensta_power -- --ignored --skip opensta_weights_a_gate_held_enabled_by_its_gate_group --skip the_slowest_walk_opens_its_window_settled_or_reruns

# Print the slowest walk's supply current when its window opens, and its reruns
slowest-walk:
	cargo test --release --test walk -- --ignored --exact the_slowest_walk_opens_its_window_settled_or_reruns --nocapture

# Each probe loads its decks in a process of its own, as ngspice loads every further deck of a process more slowly
probe-%:
	cargo test --release --test probes -- --ignored --exact $*

mapping:
	yosys -q -s synth/map.ys -l build/mapping.log
	sed -n "/Printing statistics/,/^Warnings/p" build/mapping.log

pending: uxar
	$(UXAR) check pending

signoff:
	signoff run -v signoff/uxar.toml

test: uxar
	$(MAKE) plan
	cargo test --release --lib --tests
	$(MAKE) library
	$(MAKE) checks
	$(MAKE) mapping
	$(MAKE) pending
	$(MAKE) signoff
