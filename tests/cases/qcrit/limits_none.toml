# limits with no row on the critical charge
kind = "cells"

[[spec]]
name   = "decode"
figure = "decode.mismatches"
max    = 0
