# gm/ID tables

GMID_CORNER ?= tt
GMID_TEMP ?= 27
GMID_VDS ?= 0.6
GMID_TABLES := $(addprefix build/gmid/,nfet_01v8.csv nfet_01v8_lvt.csv pfet_01v8.csv pfet_01v8_lvt.csv)

.PHONY: gmid
gmid: $(GMID_TABLES)

$(GMID_TABLES) &: scripts/gmid.py
	python3 scripts/gmid.py --corner $(GMID_CORNER) --temp $(GMID_TEMP) --vds $(GMID_VDS) --out build/gmid
