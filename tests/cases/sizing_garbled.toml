kit = "sky130A"

[main
stages = 15
