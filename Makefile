# sinbpsi: the sign-off of the modulator and the project's tests.
#   make signoff                        the main job: signoff run on the whole specification
#   make test                           the tests: signoff run, the open list, and the project's own pytest cases
#   make sim BENCH=top CORNER=tt        one bench at one corner while designing
#   make gmid                           regenerate docs/gmid.md from benches/gmid.sp
#   make gds                            draw the core (fe_sh, res1) into build/gds with layout/core.py
#   make extract                        extract the drawn cells (signoff extract), fingers merged
#   make layout-png                     regenerate docs/layout_*.png from build/gds (KLayout's Python)
#   make logic-tb                       sd_logic's RTL in Verilator against its reference model (tb/)
#   make logic-netlist                  sd_logic's OpenROAD flow on sky130hd (flow/sd_logic) into build/flow/sd_logic,
#                                       and its routed netlist as SPICE, which the benches simulate as sd_logic
#   make logic-gl                       the Verilator bench on that routed netlist
PYTHON ?= python3
CONFIG := signoff/sinbpsi.toml
# the drawn blocks: drc, lvs, pex and one row each on the extracted block
DRAWN := signoff/fe_sh.toml signoff/res1.toml
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
BENCH ?= fe_step
CORNER ?= tt
STAMP := build/.python-packages

.PHONY: signoff test sim gmid setup pytest pending gds extract layout-png

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

setup: $(STAMP)

gds: $(STAMP)
	$(PYTHON) layout/core.py build/gds

# signoff's extraction of each drawn cell, parallel fingers merged into one device (layout/merge_fingers.py)
extract: gds
	signoff extract signoff/drawn.toml
	@for cell in fe_sh res1; do \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/extracted/$$cell.merged.spice || exit 1; \
	done

layout-png: gds
	$(KLAYOUT_PYTHON) tools/layout_png.py build/gds docs

# The drawn cells' configurations run beside the modulator's, four corners at once, in the idle scheduling class
# (chrt --idle), so that they take only cores that the modulator's run leaves idle and yield them to its runs
# at once; each writes its own log, printed after it. signoff's time-outs are in wall time: their benches have
# twice the wall time they took in the CI run on ce866cb, waits included. The modulator's run takes as many jobs
# as the machine has cores (MAIN_JOBS): in the CI run on 46aa495 one job more, with the drawn runs niced rather
# than idle, left the top bench 51 minutes among the others against 31 to 34 on a core of its own; at the cores'
# count with the drawn runs idle it ran 28.9 minutes in the run on ce866cb (docs/failures.md, The run past 60
# minutes again).
MAIN_JOBS ?= $(shell nproc)
RUN_ALL = status=0; pids=""; \
	for c in $(DRAWN); do n=$$(basename $$c .toml); chrt --idle 0 signoff run $$c -j 4 > build/$$n.signoff.log 2>&1 & pids="$$pids $$!"; done; \
	signoff run $(CONFIG) -j $(MAIN_JOBS) || status=1; \
	for p in $$pids; do wait $$p || status=1; done; \
	for c in $(DRAWN); do n=$$(basename $$c .toml); echo "== signoff run $$c"; cat build/$$n.signoff.log; done

signoff: extract
	@$(RUN_ALL); exit $$status

test: extract
	@$(RUN_ALL); \
	$(MAKE) --no-print-directory pending; \
	$(MAKE) --no-print-directory pytest || status=1; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending | sed 's/^/  /'

pytest: $(STAMP)
	$(PYTHON) -m pytest -q tests

sim: extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

gmid: $(STAMP)
	$(PYTHON) tools/gmid_table.py

# sd_logic: RTL bench, flow and the routed netlist that signoff/design.toml's cell sd_logic points at
LOGIC_NETLIST := build/flow/sd_logic/sd_logic.sp
LOGIC_SOURCES := rtl/sd_logic.sv $(wildcard flow/sd_logic/*) tools/flow_bench.sh tools/v2spice.py

.PHONY: logic-tb logic-netlist logic-gl

logic-tb:
	tools/logic_tb.sh build/logic_tb

$(LOGIC_NETLIST): $(LOGIC_SOURCES)
	tools/flow_bench.sh build/flow/sd_logic

logic-netlist: $(LOGIC_NETLIST)

logic-gl: $(LOGIC_NETLIST)
	tools/logic_tb.sh build/logic_gl build/flow/sd_logic/results/sky130hd/sd_logic/base/6_final.v

# every simulation of the design takes sd_logic from the flow's netlist
signoff test sim: $(LOGIC_NETLIST)
