ROOT := ../..
SIM := cd $(ROOT) && signoff sim signoff/ember_monitor.toml ldo_start

.PHONY: typical corners schematic

typical:
	$(SIM) --corner tt

corners:
	$(SIM)

schematic:
	$(SIM) --schematic
