ROOT := ../..
SIM := cd $(ROOT) && signoff sim signoff/ember_monitor.toml ring_freq

.PHONY: typical corners schematic

typical:
	$(SIM) --corner tt

corners:
	$(SIM)

schematic:
	$(SIM) --schematic
