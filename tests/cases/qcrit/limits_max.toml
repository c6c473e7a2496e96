# a critical-charge row with a max in place of a min
kind = "cells"

[[spec]]
name   = "qcrit"
figure = "qcrit.least_fc"
max    = 10
