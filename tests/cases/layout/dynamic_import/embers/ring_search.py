import importlib

rule = importlib.import_module("embers.studies.correction_rule")
