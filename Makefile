# ---------------------------------------------------------------------------
# Makefile    builds, benches and tests of gigue-echo
# ---------------------------------------------------------------------------

CONFIG  := signoff/gigue_echo.toml
DRAWN   := signoff/sca_channel.toml
CORNER  ?= tt
PYTHON  ?= python3
LOGIC   := build/logic/sca_seq_cosim.so
GDS     := build/gds/sca_channel.gds
FRAMES  := build/frames/sca_channel.spice

.PHONY: all setup logic layout tables burst sim crossed pytest signoff test clean

all: logic

# ---------------------------------------------------------------------------
# Set-up on a fresh machine
# ---------------------------------------------------------------------------

SETUP := build/setup.done

setup: $(SETUP)

$(SETUP):
	command -v g++ > /dev/null || { apt-get update -qq && apt-get install -y -qq g++ > /dev/null; }
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest gdstk
	mkdir -p build && touch $@

# ---------------------------------------------------------------------------
# Builds
# ---------------------------------------------------------------------------

logic: $(LOGIC)

$(LOGIC): logic/sca_seq.sv logic/sca_seq_cosim.sv logic/build.sh | $(SETUP)
	bash logic/build.sh

layout: $(GDS)

$(GDS): layout/sca_channel.py | $(SETUP)
	$(PYTHON) layout/sca_channel.py $@

# The recorder's benches simulate a reduced copy of the drawn channel's
# extraction, whose couplings into held and high-impedance nets are kept.
$(FRAMES): $(GDS) layout/reduce_extraction.py
	signoff extract $(DRAWN) sca_channel
	mkdir -p $(dir $@)
	$(PYTHON) layout/reduce_extraction.py build/extracted/sca_channel.spice $@

tables:
	$(PYTHON) tables/gmid.py

# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

burst: $(LOGIC) $(GDS) $(FRAMES)
	signoff sim $(CONFIG) burst --corner $(CORNER)

sim: $(LOGIC) $(GDS) $(FRAMES)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Outside CI: each block's short benches at the crossed corners, JOBS runs at a
# time (two unless given), results and misses written to doc/crossed_corners.rst.
JOBS ?= 2
crossed: $(LOGIC) $(GDS) $(FRAMES)
	$(PYTHON) corners/crossed.py --parallel $(JOBS)

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

pytest: $(LOGIC)
	$(PYTHON) -m pytest -q tests

signoff: $(LOGIC) $(GDS) $(FRAMES)
	signoff run $(DRAWN)
	signoff run $(CONFIG)

# The recorder's sign-off run is by far the longest, so it starts first, and
# pytest and the drawn channel's run share the cores with its first minutes.
# Its report follows theirs, and the target fails if any of the three does.
test: $(LOGIC) $(GDS) $(FRAMES)
	signoff run $(CONFIG) > build/recorder_signoff.log 2>&1 & recorder=$$!; \
	$(PYTHON) -m pytest -q tests; tests=$$?; \
	signoff run $(DRAWN); drawn=$$?; \
	wait $$recorder; status=$$?; \
	cat build/recorder_signoff.log; \
	echo "--- signoff/pending"; cat signoff/pending; \
	[ $$tests -eq 0 ] && [ $$drawn -eq 0 ] && [ $$status -eq 0 ]

clean:
	rm -rf build spec
