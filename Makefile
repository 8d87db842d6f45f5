# grosize: build every view of the default design, then test and sign off

# The sized design, once grosize size has written it, stands in for the target
DESIGN ?= $(if $(wildcard designs/rect4.sized.toml),designs/rect4.sized.toml,designs/rect4.toml)
SIZE_JOBS ?= 7
PYTHON_EXE ?= /opt/eda/bin/python3
GROSIZE := target/release/grosize
POWER_CELLS := rect4_mn rect4_mp
LAID_OUT := $(POWER_CELLS) modenet
POWER_GDS := $(POWER_CELLS:%=build/gds/%.gds)

# The mode network's wells sit on VOUT and on its two high selectors
RINGS_MODENET := $(PYTHON_EXE) rules/guard_rings.py --min-finger 0 --supply VOUT --supply VHP --supply VHN build/gds/modenet.gds

.PHONY: all views reduced size update-views check-rings check-lef lint test budget compare-extraction pictures study-startup study-vpeak study-range clean

all: views reduced

$(GROSIZE): Cargo.toml Cargo.lock $(shell find src -name '*.rs')
	cargo build --release --locked

views: $(GROSIZE)
	$(GROSIZE) gen $(DESIGN)

# Magic's RC netlist of each laid-out cell, and the reduced view that sign-off simulates
reduced: views
	signoff extract -D reduced= --out build/signoff/extract signoff/rect4.toml $(LAID_OUT)
	for cell in $(LAID_OUT); do \
		$(GROSIZE) reduce build/extracted/$$cell.spice --merge-fingers --out build/reduced/$$cell.spice || exit 1; \
	done

# Reduced views against Magic's full extraction, at each layout change and not in CI
COMPARE_JOBS ?= 2
compare-extraction: reduced
	for cell in $(LAID_OUT); do \
		$(GROSIZE) reduce build/extracted/$$cell.spice --out build/compare/exact/$$cell.spice || exit 1; \
	done
	@# The top's layout is named here only, as its rows are not yet judged after extraction
	signoff extract -D reduced= -D rect4_layout=build/gds/rect4.gds --out build/signoff/extract signoff/rect4.toml rect4
	$(GROSIZE) reduce build/extracted/rect4.spice --merge-fingers --out build/reduced/rect4.spice
	$(PYTHON_EXE) benches/compare/run -j $(COMPARE_JOBS) --modenet --top

# Writes designs/rect4.sized.toml from the target and its [size] table
size: $(GROSIZE)
	$(GROSIZE) size designs/rect4.toml --jobs $(SIZE_JOBS)

# Copies the built netlists and LEF over the committed ones, after a deliberate change
update-views: views
	cp build/cells/*.spice cells/
	cp build/lef/*.lef views/
	cp build/benches/rect4_probes.ctl benches/

check-rings: views
	$(PYTHON_EXE) rules/guard_rings.py $(POWER_GDS)
	$(RINGS_MODENET)
	$(PYTHON_EXE) rules/guard_rings.py --min-finger 0 --supply VOUT --supply VHP --supply VHN build/gds/rect4.gds

# Pictures of the layouts for the design notes, rendered from the built GDS
pictures: views
	$(PYTHON_EXE) docs/pictures/render.py build/gds/modenet.gds docs/pictures/modenet.png --width 900
	$(PYTHON_EXE) docs/pictures/render.py build/gds/rect4.gds docs/pictures/rect4.png --width 900

check-lef:
	$(PYTHON_EXE) rules/lef_openroad.py views/*.lef

lint:
	cargo clippy --release --locked --all-targets -- -D warnings

test: views reduced
	cargo clippy --release --locked --all-targets -- -D warnings
	cargo test --release --locked
	$(PYTHON_EXE) -m unittest discover -s tests -p 'test_*.py'
	$(MAKE) --no-print-directory check-rings check-lef
	signoff run signoff/rect4.toml

budget: views $(GROSIZE)
	benches/budget/run

study-startup: views
	benches/study/startup/run

study-vpeak: views
	benches/study/vpeak/run

# The range bench at every corner costs more than CI can give it, so it runs here
study-range: views
	signoff sim signoff/rect4_studies.toml range --schematic -j 2

clean:
	rm -rf build
