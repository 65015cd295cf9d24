raw file case: a divider that halves a pulse
.subckt blk a b
r1 a mid 1k
r2 mid b 1k
.ends
vdd vdd 0 pulse(0 1 0 1n 1n 5n 10n)
x1 vdd gnd blk
.control
tran 0.1n 3n
write raw_divider.raw
.endc
.end
