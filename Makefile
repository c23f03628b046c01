# ---------------------------------------------------------------------------
# Makefile: build, test and sign-off of lna24
# ---------------------------------------------------------------------------
PYTHON   ?= python3
VENV     := .venv
KHORET   := $(VENV)/bin/khoret
SPEC     := spec/lna24.toml
SIGNOFF  := signoff/lna24.toml

export PDK := ihp-sg13g2

# The crossings study renders nothing into build/, so an edit of it leaves the
# netlists, the layout and the extraction standing.
SOURCES  := $(SPEC) $(filter-out khoret/crossings.py,$(wildcard khoret/*.py cells/*.j2 models/*.j2 benches/*.j2))
NETLISTS := build/cells/lna24.spice build/cells/lna24.json build/models/transformer.spice \
            $(patsubst benches/%.sp.j2,build/benches/%.sp,$(wildcard benches/*.sp.j2))
GDS      := build/gds/lna24.gds
COPIES   := build/gds/lna24_nets.json build/gds/lna24_windings.gds
EXTRACTED := build/extracted/lna24.spice

BENCH    ?=
CORNER   ?= tt
SIM      ?= --schematic --samples 0

.PHONY: all install kit netlists layout extract extract-c test check-layout signoff sim loop crossings clean

all: netlists layout

# ---------------------------------------------------------------------------
# Tools
# ---------------------------------------------------------------------------
install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

kit:
	@test -n "$$PDK_ROOT" || { echo "make: PDK_ROOT is not set; point it at the folder that holds $(PDK)" >&2; exit 1; }
	@test -d "$$PDK_ROOT/$(PDK)" || { echo "make: $(PDK) is not installed under PDK_ROOT ($$PDK_ROOT)" >&2; exit 1; }

# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------
# One render writes every netlist, so a stamp stands for all of them.
netlists: build/.rendered

build/.rendered: $(SOURCES) | $(VENV)/.installed kit
	$(KHORET) render $(SPEC)
	touch $@

$(NETLISTS): build/.rendered

layout: $(GDS)

$(GDS): layout/lna24.py build/.rendered | kit
	$(KHORET) layout lna24

# The layout script writes the two extraction copies beside the block.
$(COPIES): $(GDS) ;

# The wiring copy comes from the drawing and the net file beside it. Magic
# extracts both copies in each of the kit's three wiring styles, and
# khoret.extract joins them. A run that does not reach its last line leaves
# no netlist behind.
STYLES   := typ hrhc lrlc
MAGICRC   = $$PDK_ROOT/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

extract: $(EXTRACTED)

build/gds/lna24_wiring.gds: $(GDS) layout/copies.py | kit
	KLAYOUT_PATH="$$PDK_ROOT/$(PDK)/libs.tech/klayout" klayout -zz -rd gds=$(GDS) -rd nets=build/gds/lna24_nets.json \
	    -rd out=$@ -r layout/copies.py

$(EXTRACTED): build/gds/lna24_wiring.gds build/gds/lna24_windings.gds layout/extract.tcl khoret/extract.py \
              build/cells/lna24.spice | $(VENV)/.installed kit
	mkdir -p build/extracted/magic
	rm -f $@
	@for style in $(STYLES); do \
	    STYLE=$$style magic -dnull -noconsole -rcfile "$(MAGICRC)" layout/extract.tcl \
	        < /dev/null > build/extracted/magic/extract_$$style.log 2>&1 || true; \
	    grep -q '^EXTRACTION DONE$$' build/extracted/magic/extract_$$style.log || \
	        { grep -v '^Reading' build/extracted/magic/extract_$$style.log | tail -20 >&2; \
	          rm -rf build/extracted/magic/$$style; exit 1; }; \
	done
	$(VENV)/bin/python -m khoret.extract

# The same extraction without wiring resistance, for comparison:
# signoff sim ... -D netlist=build/extracted/lna24_c.spice runs it.
extract-c: $(EXTRACTED)
	$(VENV)/bin/python -m khoret.extract --capacitance-only --out build/extracted/lna24_c.spice

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------
test: build/.rendered $(GDS) $(EXTRACTED)
	$(VENV)/bin/pytest -q

# LVS takes inductor3 terminals 1 and 3 as interchangeable, so the
# orientation and sense of the transformer are checked from the GDS.
check-layout: $(GDS)
	klayout -zz -rd gds=$(GDS) -r layout/check_layout.py

signoff: build/.rendered $(GDS) $(EXTRACTED)
	signoff run $(SIGNOFF)

# make sim BENCH=ac CORNER=ss, on the schematic unless SIM says otherwise
sim: build/.rendered $(EXTRACTED)
	@test -n "$(BENCH)" || { echo "make: name the bench, e.g. make sim BENCH=ac CORNER=tt" >&2; exit 1; }
	signoff sim $(SIGNOFF) $(BENCH) --corner $(CORNER) $(SIM)

# Phase margin of the stack-current loop at every corner and temperature, on
# the schematic, since the bench breaks the loop between core and bias cell.
loop: build/.rendered | $(VENV)/.installed kit
	$(VENV)/bin/python -m khoret.loop

# The crossings study runs outside CI, on the extracted netlist: signoff sim at
# the corners that the specification allows and the locked corners don't run.
crossings: build/.rendered $(EXTRACTED) | $(VENV)/.installed kit
	$(VENV)/bin/python -m khoret.crossings

clean:
	rm -rf build
