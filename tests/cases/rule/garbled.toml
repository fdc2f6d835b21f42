pair = [63, 83
feature_codes = [47, 71]
