PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := build/venv
BIN := $(VENV)/bin

.PHONY: netlists release run sample test venv

venv: $(BIN)/uvtau

$(BIN)/uvtau: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

# the converted hdll netlists, and the extracted view of every cell that a signoff
# configuration names, which `signoff extract` writes from the kit's layout
netlists: venv
	$(BIN)/uvtau netlists

# the Liberty of the CI sample, then tau of its pairs
run: netlists
	$(BIN)/uvtau run
	$(BIN)/uvtau tau

# the committed Liberty under lib/, which signoff holds equal to a fresh build, and the
# pass-fail reports under reports/
sample: netlists
	$(BIN)/uvtau run --sample lib --reports reports
	$(BIN)/uvtau tau

# every cell of [release] in uvtau.toml in both views at every pass-fail point, copied to
# the committed release library under lib/release/ and its report under reports/release/,
# then tau of every pair of those cells in both views into reports/tau.md
release: netlists
	$(BIN)/uvtau run --release --sample lib/release --reports reports/release
	$(BIN)/uvtau tau --release --reports reports

# the same set-up as `make run`: the tests of ordinary operation simulate extracted netlists
test: netlists
	$(BIN)/python -m pytest -q
