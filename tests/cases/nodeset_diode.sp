nodeset case: a divider behind a diode
vsupply supply 0 dc 2
rtop supply mid 1k
rbottom mid 0 3k
d1 mid low dmodel
rlow low 0 10k
.model dmodel d is=1e-14
.control
op
let mid_v = v(mid)
echo "mid_v = $&mid_v"
.endc
.end
