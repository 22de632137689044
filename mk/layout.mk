# Block layouts, one drawing script a block

.PHONY: layout layout-plot

LAYOUTS := $(patsubst scripts/layout_%.py,build/gds/bilrot_%.gds,$(wildcard scripts/layout_*.py))

layout: $(LAYOUTS)

build/gds/bilrot_%.gds: scripts/layout_%.py scripts/drawing.py spice/bilrot_%.spice | build/packages.stamp
	python3 scripts/layout_$*.py --out $@

layout-plot: $(patsubst build/gds/%.gds,doc/%_layout.png,$(LAYOUTS))

doc/%_layout.png: build/gds/%.gds scripts/plot_layout.py | build/packages.stamp
	python3 scripts/plot_layout.py $< $@
