* ddpl_dff_1 case: 0.05 fF between D and Q, and CLK, which the bench does not judge, beside Q_N
.subckt ddpl_dff_1 D D_N CLK Q Q_N QC VDD VSS
Cw0 D Q 5e-17
Cw1 CLK Q_N 1.9e-16
Cw2 QC VSS 2e-16
.ends ddpl_dff_1
