# rung-clamp: build the tool, draw the cells, extract them, and sign off.

CELLS    := rc_invf_1 rc_xor2f_1 rc_mux2fh_1
FOOTED   := rc_invf_1 rc_xor2f_1 rc_mux2fh_1
# nearest kit cell of each gated cell
KIT_rc_invf_1 := sky130_fd_sc_hd__inv_1
KIT_rc_xor2f_1 := sky130_fd_sc_hd__xor2_1
KIT_rc_mux2fh_1 := sky130_fd_sc_hd__mux2_1
# bench mux2_leak reads mux2_1 before rc_mux2fh_1 is drawn
KIT_CELLS := $(sort $(foreach cell,$(FOOTED),$(KIT_$(cell))) $(KIT_rc_mux2fh_1))
# corners with Liberty; the limits file holds their process, vdd and temperature
LIB_CORNERS := tt ss ff
BUILD    := build
CMAKE_BUILD := $(BUILD)/cmake
TOOL     := $(CMAKE_BUILD)/rungclamp
CONFIG   := signoff/rung_clamp.toml
LIMITS   := signoff/rung_clamp.limits.toml
# bench runs of the last signoff run, one folder per bench and corner
SIGNOFF_RUNS := $(BUILD)/signoff/rung_clamp/spec
DEVICE_DOC := $(BUILD)/devices/device_bins.md
# commit the sweep names, with -dirty for uncommitted changes to tracked files
COMMIT   := $(shell git describe --always --dirty --abbrev=7 --exclude '*' 2>/dev/null)
JOBS     ?= 2

.PHONY: all setup tool layout extract characterise views check test devices device-sweep device-doc \
	footer-point footer-check parity-chain crosscheck mux2-crosscheck second-check held-state step-check step-doc \
	signoff clean

all: characterise

# build packages from scripts/debian-packages, installed when missing
setup:
	scripts/setup

tool: setup
	cmake -S . -B $(CMAKE_BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(CMAKE_BUILD) -j $(JOBS)

layout: tool
	$(TOOL) layout $(CELLS) --out $(BUILD)

extract: layout
	signoff extract $(CONFIG) $(CELLS) $(KIT_CELLS)

# Liberty at each corner and Verilog from the tt tables, cells and corners side by side.
# It runs again only when the tool, the limits, a netlist or a model has changed, so
# make check after make does not characterise twice.
CHAR_INPUTS := $(TOOL) $(LIMITS) $(foreach cell,$(CELLS),$(BUILD)/extracted/$(cell).spice cells/$(cell)/$(cell).v)
CHAR_VIEWS := $(foreach corner,$(LIB_CORNERS),$(BUILD)/lib/rung_clamp__$(corner).lib) \
	$(foreach cell,$(CELLS),$(BUILD)/verilog/$(cell).v)

characterise: extract
	@sha256sum $(CHAR_INPUTS) > $(BUILD)/characterise.inputs
	@if cmp -s $(BUILD)/characterise.inputs $(BUILD)/characterise.done && ls $(CHAR_VIEWS) > /dev/null 2>&1; then \
	  echo "characterisation is up to date with its inputs"; \
	else \
	  rm -f $(BUILD)/characterise.done && \
	  echo "$(TOOL) characterise $(CELLS) $(foreach corner,$(LIB_CORNERS),--corner $(corner)) --out $(BUILD) --jobs $(JOBS)" && \
	  $(TOOL) characterise $(CELLS) $(foreach corner,$(LIB_CORNERS),--corner $(corner)) --out $(BUILD) --jobs $(JOBS) && \
	  cp $(BUILD)/characterise.inputs $(BUILD)/characterise.done; \
	fi

# committed views, held to the rebuilt ones by [[rebuilt]]
views: characterise
	cp $(foreach cell,$(CELLS),$(BUILD)/lef/$(cell).lef) lef/
	cp $(foreach corner,$(LIB_CORNERS),$(BUILD)/lib/rung_clamp__$(corner).lib) lib/
	cp $(foreach cell,$(CELLS),$(BUILD)/verilog/$(cell).v) verilog/

# bin sweep of every corner, held to the committed table
device-sweep: tool
	$(TOOL) devices --limits $(LIMITS) --cells cells --out $(BUILD)/devices --doc $(DEVICE_DOC) --commit "$(COMMIT)" \
	  --jobs $(JOBS)

# The line naming the commit of the run differs on every commit, so it is left out of the comparison.
devices: device-sweep
	@grep -q '^This run was made on commit ' doc/device_bins.md || \
	  { echo "doc/device_bins.md names no commit for its run. Run make device-doc and commit it."; exit 1; }
	@grep -v '^This run was made on commit ' $(DEVICE_DOC) > $(DEVICE_DOC).new
	@grep -v '^This run was made on commit ' doc/device_bins.md > $(DEVICE_DOC).committed
	@cmp -s $(DEVICE_DOC).new $(DEVICE_DOC).committed || \
	  { echo "doc/device_bins.md differs from $(DEVICE_DOC). A changed ngspice or kit changes the table too" \
	    "(its header names the ones it was made with). Run make device-doc and commit it."; exit 1; }

device-doc: device-sweep
	cp $(DEVICE_DOC) doc/device_bins.md

# footer penalty of every footed cell at one point (7.1 fF, 53 ps), against its sleep devices
# shorted and its kit cell, every data input toggled with the others held at each value
footer-point: extract
	$(foreach cell,$(FOOTED),$(TOOL) footer-point $(cell) --netlist $(BUILD)/extracted/$(cell).spice \
	  --corner tt --corner ss --slew-ps 53 --load-ff 7.1 --out $(BUILD)/footer_point --jobs $(JOBS) \
	  $(if $(KIT_$(cell)),--kit $(KIT_$(cell)) --kit-netlist $(BUILD)/extracted/$(KIT_$(cell)).spice) &&) true

# The footer penalty of every footed cell at entry (2, 3) of the tt grid (53 ps,
# 7.1 fF) against the one-point deck that footer-point ran at tt. The footed grid
# is the characteriser's and the shorted one bench footer_delay's in the last
# signoff run, so nothing is simulated again.
footer-check: characterise
	$(foreach cell,$(FOOTED),$(TOOL) footer-delay $(cell) --netlist $(BUILD)/extracted/$(cell).spice --corner tt \
	  --out $(BUILD)/footer_delay --characterised $(BUILD)/characterise \
	  --shorted-from $(SIGNOFF_RUNS)/footer_delay/tt --check-point 2,3 --point-from $(BUILD)/footer_point \
	  $(if $(KIT_$(cell)),--kit $(KIT_$(cell)) --kit-netlist $(BUILD)/extracted/$(KIT_$(cell)).spice) &&) true

# The critical path of a parity tree, eight rc_xor2f_1 with B at 0, against the
# same chain with every footer shorted at tt and ss, and the footed chain timed
# again by OpenSTA from the tt Liberty
parity-chain: characterise
	$(TOOL) parity-chain --netlist $(BUILD)/extracted/rc_xor2f_1.spice --corner tt --corner ss \
	  --liberty $(BUILD)/lib/rung_clamp__tt.lib --liberty-corner tt --out $(BUILD)/parity_chain --jobs $(JOBS)

# Bench leakage of the last signoff run against a second simulation of bare
# devices: rc_invf_1 with A = 1 asleep and its kit cell with A = 0 at ss, and
# rc_invf_1 with A = 1 awake at tt. The crosscheck fails on any figure the
# run did not print, and on a run whose netlists are not the extracted ones.
CROSSCHECK = $(TOOL) crosscheck --netlist $(BUILD)/extracted/rc_invf_1.spice \
	  --kit-netlist $(BUILD)/extracted/$(KIT_rc_invf_1).spice --limits $(LIMITS) \
	  --bench-log $(SIGNOFF_RUNS)/leakage/$(1)/run.log --bench-netlist $(SIGNOFF_RUNS)/leakage/$(1)/cells.spice \
	  --corner $(1)

crosscheck: extract
	$(call CROSSCHECK,ss) --state sleep_a1 --out $(BUILD)/crosscheck/ss
	$(call CROSSCHECK,ss) --state kit_a0 --out $(BUILD)/crosscheck/ss_kit
	$(call CROSSCHECK,tt) --state awake_a1 --out $(BUILD)/crosscheck/tt

# Bench mux2_leak of the last signoff run in the Rule 1 state A0 1, A1 0, S 0
# at tt, against a second simulation of every device across the supply cut at
# the bench's node voltages: the cell with its header, the header's channel
# and body currents, the cell with its header shorted, and mux2_1 in its worst
# state. It fails on a run of other netlists and on printed figures that
# disagree with the run.
mux2-crosscheck: extract
	$(TOOL) mux2-crosscheck --run $(SIGNOFF_RUNS)/mux2_leak/tt --netlist $(BUILD)/extracted/rc_mux2fh_1.spice \
	  --kit-netlist $(BUILD)/extracted/$(KIT_rc_mux2fh_1).spice --limits $(LIMITS) --corner tt --state a01a10s0 \
	  --out $(BUILD)/mux2_crosscheck/tt

# The disable arcs, enable and disable energies and off capacitance of rc_invf_1
# at 53 ps and 7.1 fF, against a second deck of our own, and at tt the same
# figures of rc_mux2fh_1's sleep pair once the cell is built
second-check: extract
	$(TOOL) second-check rc_invf_1 --netlist $(BUILD)/extracted/rc_invf_1.spice --corner tt --corner ss \
	  --out $(BUILD)/second_check --jobs $(JOBS)
	$(if $(filter rc_mux2fh_1,$(CELLS)),$(TOOL) second-check rc_mux2fh_1 \
	  --netlist $(BUILD)/extracted/rc_mux2fh_1.spice --corner tt --out $(BUILD)/second_check --jobs $(JOBS))

# rc_xor2f_1's B and A falls with the other data input at 1 at tt, timed from the
# operating point of the held inputs, against the committed tt Liberty
held-state: extract
	$(TOOL) held-state rc_xor2f_1 --netlist $(BUILD)/extracted/rc_xor2f_1.spice --corner tt \
	  --liberty lib/rung_clamp__tt.lib --slew-ps 10 --load-ff 0.5 \
	  --edge "B fall A=1 SLEEP_B=1" --edge "A fall B=1 SLEEP_B=1" --out $(BUILD)/held_state

test: tool
	ctest --test-dir $(CMAKE_BUILD) --output-on-failure -j $(JOBS)

signoff: characterise
	@echo "open items (signoff/pending):"
	@sed -e '/^$$/d' -e 's/^/  /' signoff/pending
	signoff run $(CONFIG)

# Each step prints its wall and CPU time. footer-check and the crosschecks read
# the bench runs that signoff leaves, so they come after it.
CHECKS := test devices footer-point parity-chain second-check held-state signoff footer-check crosscheck mux2-crosscheck

check: characterise
	@for target in $(CHECKS); do scripts/lap $$target $(MAKE) --no-print-directory $$target || exit 1; done

# Every table of every cell at tt and ss against a second characterisation
# with the fine steps of the first release. It costs as much as the
# characterisation did before, so CI does not run it.
step-check: characterise
	$(TOOL) step-check $(CELLS) --corner tt --corner ss --out $(BUILD)/step_check --jobs $(JOBS) \
	  > $(BUILD)/step_check.txt; status=$$?; cat $(BUILD)/step_check.txt; exit $$status

# the last step check's misses, kept beside doc/characterisation.md
step-doc:
	cp $(BUILD)/step_check.txt doc/step_check.txt

clean:
	rm -rf $(BUILD)
