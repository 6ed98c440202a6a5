# isspeak build and test

PYTHON ?= python3
JOBS ?= 8
CONFIG := signoff/isspeak.toml
export MPLCONFIGDIR ?= $(CURDIR)/build/matplotlib

.PHONY: all setup tools netlists unit lane model logic flow signoff pending test plots tables budget budget-corners crossed crossed-datasheet clean

all: netlists

# check the tools this machine must have
tools:
	@for tool in ngspice verilator iverilog yosys openroad signoff $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -n "$$PDK_ROOT" -a -f "$$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" || { echo "missing ASAP7 models under PDK_ROOT"; exit 1; }
	@test -n "$$FLOW_HOME" -a -d "$$FLOW_HOME/platforms/asap7" || { echo "missing the stock flow's asap7 platform under FLOW_HOME"; exit 1; }

# install the Python packages the scripts import
setup: tools
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p $(MPLCONFIGDIR)

# regenerate the channel netlists and compare with the committed ones
netlists: setup
	$(PYTHON) -m channel.generate --check

unit: netlists
	$(PYTHON) -m pytest -q tests

# run the transistor lane at the typical corner
lane: setup
	signoff sim $(CONFIG) lane --corner tt

# characterise the blocks and train the logic on the model at the typical corner
model: setup
	signoff sim $(CONFIG) model --corner tt

# the logic bench around the model at the committed parameter sets
logic: setup
	signoff sim $(CONFIG) logic --corner tt

# the budget from the committed slow-corner parameter set
budget: setup
	$(PYTHON) model/budget.py tests/cases/params_ss.txt

# the budget at every committed corner beside the transistor lane's figures
budget-corners: setup
	$(PYTHON) model/budget.py --corners build/budget tests/cases/params_tt.txt tests/cases/params_ss.txt tests/cases/params_ff.txt

# the logic through the stock flow, with its slack at the slow and fast corners
flow: setup
	signoff sim $(CONFIG) flow --corner tt

signoff: setup
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | sed '/^\s*$$/d'

# everything CI runs
test: unit
	@status=0; signoff run $(CONFIG) -j $(JOBS) || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

# the block benches at crossed corners, two runs at once, outside CI; table in build/crossed/table.md
crossed: setup
	$(PYTHON) benches/crossed.py -j 2

# the datasheet's crossing tables from the saved results of make crossed on COMMIT
crossed-datasheet:
	@test -n "$(COMMIT)" || { echo "give COMMIT, the hash of the commit that make crossed ran on"; exit 1; }
	$(PYTHON) benches/crossed.py --datasheet $(COMMIT)

plots: setup
	$(PYTHON) doc/plots/plot_channel.py
	$(PYTHON) doc/plots/plot_eye.py
	$(PYTHON) doc/plots/plot_training.py
	$(PYTHON) doc/plots/plot_contours.py

# the README's and the datasheet's results tables from a whole run that .ci/run made on a clean clone of COMMIT,
# the datasheet's parameter table from the committed parameter sets, and its budget table from both
RUN ?= build/signoff/isspeak
tables: budget-corners
	@test -n "$(COMMIT)" || { echo "give COMMIT, the hash of the commit that the run was made on"; exit 1; }
	$(PYTHON) doc/tables.py --commit $(COMMIT) $(RUN)

clean:
	rm -rf build
