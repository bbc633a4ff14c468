.option num_threads=1
X1 a y vdd 0 pair
