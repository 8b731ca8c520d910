# rung-clamp: build the tool, draw the cells, extract them, and sign off.

CELLS    := rc_invf_1
FOOTED   := rc_invf_1
# nearest kit cell of each gated cell
KIT_rc_invf_1 := sky130_fd_sc_hd__inv_1
KIT_CELLS := $(foreach cell,$(FOOTED),$(KIT_$(cell)))
BUILD    := build
CMAKE_BUILD := $(BUILD)/cmake
TOOL     := $(CMAKE_BUILD)/rungclamp
CONFIG   := signoff/rung_clamp.toml
JOBS     ?= 2

.PHONY: all setup tool layout extract views check test footer-point signoff clean

all: extract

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

# committed views, held to the rebuilt ones by [[rebuilt]]
views: layout
	cp $(foreach cell,$(CELLS),$(BUILD)/lef/$(cell).lef) lef/

# footer penalty at one point (10 fF, 50 ps), against the footer shorted
footer-point: extract
	$(foreach cell,$(FOOTED),$(TOOL) footer-point $(cell) --netlist $(BUILD)/extracted/$(cell).spice \
	  --corner tt --corner ss --out $(BUILD)/footer_point $(if $(KIT_$(cell)),--kit $(KIT_$(cell)) \
	  --kit-netlist $(BUILD)/extracted/$(KIT_$(cell)).spice) &&) true

test: tool
	ctest --test-dir $(CMAKE_BUILD) --output-on-failure -j $(JOBS)

signoff: layout
	@echo "open items (signoff/pending):"
	@sed -e '/^$$/d' -e 's/^/  /' signoff/pending
	signoff run $(CONFIG)

check: test footer-point signoff

clean:
	rm -rf $(BUILD)
