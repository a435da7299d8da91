PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
TARGET := targets/grounded_inductor.toml
DESIGN := build/design/grounded_inductor.json
TABLES := build/gmid/built
SOURCES := $(wildcard src/gyrator/*.py src/gyrator/*/*.py)

.PHONY: all env tables size views study paper crosscheck compare characterise characterise-bias characterise-full characterise-bias-full guard-rings plots block-plots bench-tables bench-lookup check test typecheck clean

all: $(DESIGN)
	$(MAKE) --no-print-directory views

env: $(BIN)/gyrator

$(BIN)/gyrator: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[dev]'
	touch $@

# the tables take minutes, so a stamp keeps them until make clean
$(TABLES): | $(BIN)/gyrator
	$(BIN)/gyrator tables --out build/gmid
	touch $@

tables: $(TABLES)

$(DESIGN): $(TARGET) $(TABLES) $(SOURCES) | $(BIN)/gyrator
	$(BIN)/gyrator size $(TARGET) --tables build/gmid --out $@

size: env $(TABLES)
	$(BIN)/gyrator size $(TARGET) --tables build/gmid --out $(DESIGN)

# views are written from the design as it stands, never re-sized: this is also the build of every planted fault
views: env
	PYTHONPATH=src $(BIN)/gyrator views $(DESIGN) --build build

study: env
	$(BIN)/gyrator study --out study/paper

paper: study
	$(BIN)/gyrator paper --work build/paper

crosscheck: env $(TABLES)
	$(BIN)/gyrator crosscheck --tables build/gmid

compare: env $(DESIGN)
	$(BIN)/gyrator compare $(DESIGN) --target $(TARGET) --tables build/gmid

# the short forms that CI runs: tt at every code, and each check where it bound in the last full run (doc/runs)
characterise: env $(DESIGN)
	$(BIN)/gyrator characterise $(DESIGN) --target $(TARGET) --tables build/gmid --work build/characterise --short doc/runs/characterise.json

characterise-bias: env $(DESIGN)
	$(BIN)/gyrator characterise-bias $(DESIGN) --target $(TARGET) --tables build/gmid --work build/characterise-bias --short doc/runs/characterise-bias.json

# the full runs at every corner and code, outside CI; each rewrites its report and binding points in doc/runs, to be committed
NAMED ?= on the tree of commit $(shell git describe --always --dirty 2>/dev/null)
characterise-full: env $(DESIGN)
	$(BIN)/gyrator characterise $(DESIGN) --target $(TARGET) --tables build/gmid --work build/characterise-full --record doc/runs/characterise.json --named "$(NAMED)"

characterise-bias-full: env $(DESIGN)
	$(BIN)/gyrator characterise-bias $(DESIGN) --target $(TARGET) --tables build/gmid --work build/characterise-bias-full --record doc/runs/characterise-bias.json --named "$(NAMED)"

# the project's own guard-ring check on every drawn cell; a cell without its groups file fails
LYP = $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
guard-rings:
	@test -n "$(wildcard build/gds/*.gds)" || { echo "guard rings: no GDS in build/gds"; exit 1; }
	@status=0; for gds in build/gds/*.gds; do \
		klayout -b -r checks/guard_ring.py -rd gds=$$gds -rd groups=$${gds%.gds}.groups.json -rd lyp=$(LYP) || status=1; \
	done; exit $$status

plots: env $(TABLES)
	$(BIN)/gyrator plots --tables build/gmid --corner tt --out doc/figures

# the port impedance, Leq(f) and wake-up of the block at tt, from the last signoff run's ac and wake benches
block-plots: env
	$(BIN)/gyrator plot-block build/signoff/grounded_inductor/spec/ac/tt --wake build/signoff/grounded_inductor/spec/wake/tt --out doc/figures --named "$(NAMED)"

# tt built twice, as the tables are and with a model load for every (L, VSB) step
bench-tables: env
	$(BIN)/gyrator bench-tables --corners tt --jobs 1 --out build/bench-tables

bench-lookup: env $(TABLES)
	$(BIN)/gyrator bench-lookup --tables build/gmid

test: env
	$(BIN)/pytest -q

typecheck: env
	$(BIN)/mypy

# each stage is timed for the budget of the plan; pending is printed whatever the verdict
STAGES := study crosscheck compare characterise characterise-bias guard-rings paper test typecheck
check: all
	@for stage in $(STAGES); do \
		start=$$(date +%s); $(MAKE) --no-print-directory $$stage || exit 1; \
		echo "=== make $$stage took $$(( $$(date +%s) - start )) s"; \
	done
	@start=$$(date +%s); signoff run signoff/grounded_inductor.toml -v; status=$$?; \
	echo "=== signoff run took $$(( $$(date +%s) - start )) s"; \
	$(BIN)/gyrator spread $(DESIGN) build/signoff/grounded_inductor/spec/values.csv || status=1; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
