PYTHON ?= python3
BUILD := build
VIEWS := views

.PHONY: all test unit signoff views guard-ring clean

all:
	$(PYTHON) -m pulden build --out $(BUILD)

# Both parts always run, and either failing fails the target.
test: all
	@echo "OPEN ITEMS (signoff/pending)"; grep -v '^$$' signoff/pending
	@status=0; \
	$(PYTHON) -m unittest discover -s tests -t . -v || status=1; \
	signoff run signoff/vtc.toml || status=1; \
	exit $$status

unit: all
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff: all
	signoff run signoff/vtc.toml

views: all
	cp $(BUILD)/vtc_isrc/vtc_isrc.spice $(BUILD)/vtc_isrc/vtc_isrc.lef $(VIEWS)/
	cp $(BUILD)/vtc_core/vtc_core.spice $(BUILD)/vtc_core/vtc_core.lef $(VIEWS)/
	cp $(BUILD)/vtc_ref/vtc_ref.spice $(BUILD)/vtc_ref/vtc_ref.lef $(VIEWS)/
	cp $(BUILD)/vtc_cmp/vtc_cmp.spice $(BUILD)/vtc_cmp/vtc_cmp.lef $(VIEWS)/
	cp $(BUILD)/vtc_logic/vtc_logic.spice $(BUILD)/vtc_logic/vtc_logic.lef $(VIEWS)/
	cp $(BUILD)/vtc/vtc.spice $(BUILD)/vtc/vtc.lef $(VIEWS)/

guard-ring: all
	klayout -b -r rules/guard_ring.drc -rd input=$(BUILD)/vtc_isrc/vtc_isrc.gds -rd cell=vtc_isrc

clean:
	rm -rf $(BUILD)
