ROOT := ../..
SIM := cd $(ROOT) && signoff sim signoff/ember_monitor.toml ldo_dc

.PHONY: typical corners schematic

typical:
	$(SIM) --corner tt

corners:
	$(SIM)

schematic:
	$(SIM) --schematic
