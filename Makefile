# rung-clamp: build the tool, draw the cells, extract them, and sign off.

CELLS    := rc_invf_1
BUILD    := build
CMAKE_BUILD := $(BUILD)/cmake
TOOL     := $(CMAKE_BUILD)/rungclamp
CONFIG   := signoff/rung_clamp.toml
JOBS     ?= 2
LIMITS   := signoff/rung_clamp.limits.toml
DEVICE_DOC := $(BUILD)/devices/device_bins.md

.PHONY: all setup tool layout extract views check test devices device-sweep device-doc signoff clean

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
	signoff extract $(CONFIG) $(CELLS)

# committed views, held to the rebuilt ones by [[rebuilt]]
views: layout
	cp $(foreach cell,$(CELLS),$(BUILD)/lef/$(cell).lef) lef/

test: tool
	ctest --test-dir $(CMAKE_BUILD) --output-on-failure -j $(JOBS)

# bin sweep of every corner, held to the committed table
device-sweep: tool
	$(TOOL) devices --limits $(LIMITS) --cells cells --out $(BUILD)/devices --doc $(DEVICE_DOC) --jobs $(JOBS)

devices: device-sweep
	@cmp -s $(DEVICE_DOC) doc/device_bins.md || \
	  { echo "doc/device_bins.md differs from $(DEVICE_DOC); run make device-doc and commit it"; exit 1; }

device-doc: device-sweep
	cp $(DEVICE_DOC) doc/device_bins.md

signoff: layout
	@echo "open items (signoff/pending):"
	@sed -e '/^$$/d' -e 's/^/  /' signoff/pending
	signoff run $(CONFIG)

check: test devices signoff

clean:
	rm -rf $(BUILD)
