# Extracted leaf cells with parallel fingers merged, simulated in place of Magic's netlists

.PHONY: merge

MERGED := $(patsubst scripts/layout_%.py,build/merged/bilrot_%.spice,$(wildcard scripts/layout_*.py))

merge: $(MERGED)

# Extract each cell from its own configuration into build/magic. The configurations of the whole
# rotator name build/merged as their extraction, so their own extract would copy the merged netlist.
build/merged/bilrot_%.spice: build/gds/bilrot_%.gds spice/bilrot_%.spice signoff/bilrot_%.toml scripts/merge_fingers.py
	signoff extract signoff/bilrot_$*.toml bilrot_$* --to build/magic
	python3 scripts/merge_fingers.py build/magic/bilrot_$*.spice $@
