# ---------------------------------------------------------------------------
# Makefile: build, test and sign-off of lna24
# ---------------------------------------------------------------------------
PYTHON   ?= python3
VENV     := .venv
KHORET   := $(VENV)/bin/khoret
SPEC     := spec/lna24.toml
SIGNOFF  := signoff/lna24.toml

export PDK := ihp-sg13g2

SOURCES  := $(SPEC) $(wildcard khoret/*.py cells/*.j2 models/*.j2 benches/*.j2)
NETLISTS := build/cells/lna24.spice build/cells/lna24.json build/models/transformer.spice \
            $(patsubst benches/%.sp.j2,build/benches/%.sp,$(wildcard benches/*.sp.j2))
GDS      := build/gds/lna24.gds

BENCH    ?=
CORNER   ?= tt
SIM      ?= --schematic --samples 0

.PHONY: all install kit netlists layout test signoff sim clean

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

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------
test: build/.rendered $(GDS)
	$(VENV)/bin/pytest -q

signoff: build/.rendered $(GDS)
	signoff run $(SIGNOFF)

# make sim BENCH=ac CORNER=ss, on the schematic unless SIM says otherwise
sim: build/.rendered
	@test -n "$(BENCH)" || { echo "make: name the bench, e.g. make sim BENCH=ac CORNER=tt" >&2; exit 1; }
	signoff sim $(SIGNOFF) $(BENCH) --corner $(CORNER) $(SIM)

clean:
	rm -rf build
