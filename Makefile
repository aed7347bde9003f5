# sinbpsi: the sign-off of the modulator and the project's tests.
#   make signoff                        the main job: signoff run on the whole specification
#   make test                           the tests: signoff run, the open list, and the project's own pytest cases
#   make sim BENCH=top CORNER=tt        one bench at one corner while designing
#   make gmid                           regenerate docs/gmid.md from benches/gmid.sp
PYTHON ?= python3
CONFIG := signoff/sinbpsi.toml
BENCH ?= fe_step
CORNER ?= tt
STAMP := build/.python-packages

.PHONY: signoff test sim gmid setup pytest pending

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

setup: $(STAMP)

signoff: $(STAMP)
	signoff run $(CONFIG)

test: $(STAMP)
	@status=0; signoff run $(CONFIG) || status=$$?; \
	$(MAKE) --no-print-directory pending; \
	$(MAKE) --no-print-directory pytest || status=1; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending | sed 's/^/  /'

pytest: $(STAMP)
	$(PYTHON) -m pytest -q tests

sim: $(STAMP)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

gmid: $(STAMP)
	$(PYTHON) tools/gmid_table.py
