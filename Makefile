PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
DESIGN := build/design/grounded_inductor.json

.PHONY: all env design views study paper tables crosscheck plots bench-tables check test typecheck clean

all: views

env: $(BIN)/gyrator

$(BIN)/gyrator: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[dev]'
	touch $@

design: env
	$(BIN)/gyrator design --out $(DESIGN)

views: design
	$(BIN)/gyrator views $(DESIGN) --build build

study: env
	$(BIN)/gyrator study --out study/paper

paper: study
	$(BIN)/gyrator paper --work build/paper

tables: env
	$(BIN)/gyrator tables --out build/gmid

crosscheck: env
	$(BIN)/gyrator crosscheck --tables build/gmid

plots: env
	$(BIN)/gyrator plots --tables build/gmid --corner tt --out docs/figures

# tt built twice, as the tables are and with a model load for every (L, VSB) step
bench-tables: env
	$(BIN)/gyrator bench-tables --corners tt --jobs 1 --out build/bench-tables

test: env
	$(BIN)/pytest -q

typecheck: env
	$(BIN)/mypy

# pending is printed whatever the verdict
check: views study tables crosscheck paper test typecheck
	signoff run signoff/grounded_inductor.toml -v; status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
