# a critical-charge row cut short
[[spec]
name   = "qcrit"
figure = "qcrit.least_fc"
min    = 10
