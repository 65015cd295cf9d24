netlist case: two levels of subcircuits around npn13G2
.subckt pair inp inn outp outn tail
xqa outp inp tail 0 npn13G2 Nx=2
xqb outn inn tail 0 npn13G2 Nx=2
rtail tail 0 100
.ends pair
.subckt stage in_p in_n out_p out_n vcc gnd
xpair in_p in_n out_p out_n node_t pair
xfollow vcc out_p emit gnd npn13G2
.ends stage
xdut a b c d supply gnd stage
xlone supply a 0 0 npn13G2
.end
