pair = [63, 83]
feature_codes = [47, 71]
names = ["pair"]
intercept = -0.003
low = [0.29]
high = [0.40]
margin = 0.1
