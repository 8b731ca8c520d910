# rung-clamp: build the tool, draw the cells, extract them, and sign off.

CELLS    := rc_invf_1
BUILD    := build
CMAKE_BUILD := $(BUILD)/cmake
TOOL     := $(CMAKE_BUILD)/rungclamp
CONFIG   := signoff/rung_clamp.toml
JOBS     ?= 2

.PHONY: all setup tool layout extract views check test signoff clean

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

signoff: layout
	@echo "open items (signoff/pending):"
	@sed -e '/^$$/d' -e 's/^/  /' signoff/pending
	signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf $(BUILD)
