# RS.1: the schematic holds a device that the layout lacks, so no node can be matched
kind     = "pairs"
spacings = [1.20]
extra    = "XMQ Y X_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u"

[expect]
error = "does not match"
