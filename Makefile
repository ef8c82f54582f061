# puktrip build and checks

SPEC := specs/tsd.toml
BUILD := build
TOOL := $(BUILD)/target/release/puktrip

# Keep every Rust file inside the build folder
export CARGO_HOME := $(CURDIR)/$(BUILD)/cargo
export CARGO_TARGET_DIR := $(CURDIR)/$(BUILD)/target
export RUSTUP_HOME ?= /root/.rustup

.PHONY: all tool views update test unit peak-check signoff pending clean

all: views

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

# Run the unit and integration tests
unit: tool
	cargo test --release --locked

# Compare the peak sizer with ngspice alone
peak-check: tool
	cargo test --release --locked --test peak_vs_ngspice

# Judge the built views
signoff: views
	signoff run signoff/tsd.toml

# Print what is not met or not built yet
pending:
	@echo "Open items in signoff/pending:"
	@cat signoff/pending

test: unit signoff pending

clean:
	rm -rf $(BUILD)/size $(BUILD)/measure $(BUILD)/cells $(BUILD)/benches $(BUILD)/gds $(BUILD)/lef $(BUILD)/signoff
