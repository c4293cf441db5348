* hold_snm probe
xc wbl wblb rbl 0 0 vddc vdd 0 bitcell
vdd vdd 0 {vret}
vddc vddc 0 {vret}
vwbl wbl 0 0
vwblb wblb 0 0
vrbl rbl 0 {vret}
.control
op
print v(xc.q) v(xc.qb)
echo snm_mv = 1
.endc
.end
