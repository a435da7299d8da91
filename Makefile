PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
DESIGN := build/design/grounded_inductor.json

.PHONY: all env design views check test typecheck clean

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

test: env
	$(BIN)/pytest -q

typecheck: env
	$(BIN)/mypy

# pending is printed whatever the verdict
check: views test typecheck
	signoff run signoff/grounded_inductor.toml -v; status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
