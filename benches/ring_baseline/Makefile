ROOT := ../..
SIM := cd $(ROOT) && signoff sim signoff/ember_monitor.toml ring_baseline

.PHONY: schematic extracted

schematic:
	$(SIM) --schematic --corner tt

extracted:
	$(SIM) --corner tt
