kit = "sky130A"

[main]
stages = 15
inverter_n = { model = "nfet_01v8_lvt", w = 0.42, l = 0.35 }
inverter_p = { model = "pfet_01v8_lvt", w = 0.84, l = 0.35 }
starver_n = { model = "nfet_01v8_lvt", w = 0.42, l = 0.35 }