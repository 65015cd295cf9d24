* lna
.subckt lna rf_in rf_out vcc gnd ib
.ends lna
