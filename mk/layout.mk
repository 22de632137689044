# Amplifier layout

.PHONY: layout layout-plot

layout: build/gds/bilrot_ota.gds

build/gds/bilrot_ota.gds: scripts/layout_ota.py
	python3 scripts/layout_ota.py --out $@

layout-plot: doc/bilrot_ota_layout.png

doc/bilrot_ota_layout.png: build/gds/bilrot_ota.gds scripts/plot_layout.py
	python3 scripts/plot_layout.py $< $@
