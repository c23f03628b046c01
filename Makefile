# ---------------------------------------------------------------------------
# Makefile: build, test and sign-off of lna24
# ---------------------------------------------------------------------------
PYTHON   ?= python3
VENV     := .venv
KHORET   := $(VENV)/bin/khoret
SPEC     := spec/lna24.toml
SIGNOFF  := signoff/lna24.toml

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

.PHONY: all install netlists layout test signoff clean

all: netlists layout

# ---------------------------------------------------------------------------
# Tools
# ---------------------------------------------------------------------------
install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------
netlists: install
	$(KHORET) render $(SPEC)

layout: netlists
	$(KHORET) layout lna24

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------
test: netlists layout
	$(VENV)/bin/pytest -q

signoff: netlists layout
	signoff run $(SIGNOFF)

clean:
	rm -rf build
