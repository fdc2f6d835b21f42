pair = [63, 83]
feature_codes = [47, 71]
names = ["pair"]
intercept = "steep"
weights = [0.1]
low = [0.29]
high = [0.40]
margin = 0.1
