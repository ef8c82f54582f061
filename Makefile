# puktrip build and checks

SPEC := specs/tsd.toml
BUILD := build
TOOL := $(BUILD)/target/release/puktrip
VENV := $(BUILD)/venv

# Keep every Rust file inside the build folder
export CARGO_HOME := $(CURDIR)/$(BUILD)/cargo
export CARGO_TARGET_DIR := $(CURDIR)/$(BUILD)/target

# Run each ngspice on one thread, sign-off's too, so that parallel runs share the cores
export OMP_NUM_THREADS := 1

# Keep pip from writing outside the build folder
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: all tool views update test unit test-lib peak-check ladder-check comp-check tapsel-check bandgap-check peak-restc restc hyst-confirm venv derive derive-check signoff pending clean

all: views venv

# Build the tool
tool:
	cargo build --release --locked

# Size every cell and write its views into the build folder
views: tool
	$(TOOL) build $(SPEC)

# Copy the generated views over the committed ones
update: views
	cp $(BUILD)/cells/*.spice cells/
	cp $(BUILD)/benches/*.sp benches/
	mkdir -p lef
	cp $(BUILD)/lef/*.lef lef/

# Run the unit and integration tests, four test programs at a time
#
# Each program prints its lines as they come, so the programs' lines mix.
TESTS := $(sort $(basename $(notdir $(wildcard tests/*.rs))))

unit: tool
	cargo test --release --locked --no-run
	$(MAKE) --no-print-directory -j4 -Oline test-lib $(addprefix test-,$(TESTS))

test-lib:
	cargo test --release --locked --lib --bins -- --nocapture

test-%:
	cargo test --release --locked --test $* -- --nocapture

# Compare the peak sizer with ngspice alone
peak-check: tool
	cargo test --release --locked --test peak_vs_ngspice

# Compare the sensor and ladder sizer with ngspice alone
ladder-check: tool
	cargo test --release --locked --test ladder_vs_ngspice

# Compare the comparator sizer with ngspice, and run its bench figures on behavioural cells
comp-check: tool
	cargo test --release --locked --test comp_vs_ngspice --test comp_figures

# Check the tap selector's decoder at every code
tapsel-check: tool
	cargo test --release --locked --lib cells::tapsel

# Compare the bandgap sizer with ngspice alone
bandgap-check: tool
	cargo test --release --locked --test bandgap_vs_ngspice

# Run the peak bench's temperature sweep with the kit's declared resistor TC
peak-restc: views
	$(TOOL) peak-restc $(SPEC)

# Run the monitor's hyst and iq benches with the kit's declared resistor TC
restc: views
	$(TOOL) restc $(SPEC)

# Check the hyst bench against a closed-loop sweep and the sizer at tt and 4.5 V
hyst-confirm: views
	$(TOOL) hyst-confirm $(SPEC)

# Install sympy again only when its pins change
$(VENV)/.installed: derive/requirements.txt
	python3 -m venv --clear $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -r derive/requirements.txt
	touch $@

venv: $(VENV)/.installed

# Regenerate the committed derivation
derive: $(VENV)/.installed
	PYTHONHASHSEED=0 $(VENV)/bin/python derive/peak.py > $(BUILD)/peak.txt.new
	mv $(BUILD)/peak.txt.new derive/peak.txt

# Fail if the committed derivation is not what the script prints
derive-check: $(VENV)/.installed
	mkdir -p $(BUILD)/derive
	PYTHONHASHSEED=0 $(VENV)/bin/python derive/peak.py > $(BUILD)/derive/peak.txt
	@if ! cmp -s derive/peak.txt $(BUILD)/derive/peak.txt; then \
		diff -u derive/peak.txt $(BUILD)/derive/peak.txt | head -40; \
		echo "derive-check: derive/peak.txt differs from a fresh run of derive/peak.py; run make derive and commit it" >&2; \
		exit 1; \
	fi
	@echo "derive-check: derive/peak.txt matches derive/peak.py"

# Judge the built views
signoff: views
	signoff run signoff/tsd.toml

# Print what is not met or not built yet
pending:
	@echo "Open items in signoff/pending:"
	@cat signoff/pending

test: unit derive-check signoff pending

clean:
	rm -rf $(BUILD)/size $(BUILD)/measure $(BUILD)/cache $(BUILD)/cells $(BUILD)/benches $(BUILD)/gds $(BUILD)/lef $(BUILD)/signoff
