* Blarik hold_snm: bit-cell butterfly in a hold at the retention supply vret
* One cell in its hold state: both wordlines low, write bitlines at ground, read bitline at the
* supply as the keeper holds it, cell supply and n-well at vret. Each inverter's transfer curve is
* traced by forcing one storage node through a 1 ohm resistor and sweeping it from 0 to vret in
* 0.5 mV steps; the resistor is altered to 1e15 ohm (open) when that node is not forced. The two
* curves go to butterfly.txt in the run folder, and tools/snm.py takes the margin of the smaller
* lobe (Seevinck's largest nested square) from them as snm_mv.
* The same butterfly is then traced with the cell awake and idle at the corner's access supply {vdd}
* (butterfly_vdd.txt, printed as snm_awake_mv): the hold margin between accesses.

xc wbl wblb rbl wwl rwl vddc vdd 0 bitcell

* supplies: the retention rail on the cell supply and the n-well
vvdd vdd 0 {vret}
vvddc vddc 0 {vret}
* a reference of the access supply for the awake butterfly, read as @vawk[dc]
vawk awk 0 {vdd}
rawk awk 0 1meg
* wordlines low and bitlines at their rails, each through a source resistance standing for its
* driver (for the read bitline, the keeper); the leakage through them is pA
vwwl wwld 0 0
rwwl wwld wwl 2k
vrwl rwld 0 0
rrwl rwld rwl 2k
vwbl wbld 0 0
rwbl wbld wbl 2k
vwblb wblbd 0 0
rwblb wblbd wblb 2k
vrbl rbld 0 {vret}
rrbl rbld rbl 20k

* forcing sources on the storage nodes Q and QB, open until altered
vfq fq 0 0
rfq fq xc.q 1e15
vfqb fqb 0 0
rfqb fqb xc.qb 1e15

.control
save v(xc.q) v(xc.qb)
let vr = @vvddc[dc]
set vrs = "$&vr"
echo "# hold butterfly of one bit cell at vret = $vrs V: V(Q) against V(QB), one curve per forced node" > butterfly.txt
set wr_singlescale
set wr_vecnames
set appendwrite
* Q forced, QB read: the inverter MP2/MN2
alter rfq = 1
dc vfq 0 $vrs 0.5m
wrdata butterfly.txt v(xc.q) v(xc.qb)
destroy all
* QB forced, Q read: the inverter MP1/MN1
alter rfq = 1e15
alter rfqb = 1
dc vfqb 0 $vrs 0.5m
wrdata butterfly.txt v(xc.qb) v(xc.q)
destroy all
* awake and idle: both supplies and the read bitline at the access supply
alter rfqb = 1e15
let va = @vawk[dc]
set vas = "$&va"
alter vvdd dc = $vas
alter vvddc dc = $vas
alter vrbl dc = $vas
echo "# hold butterfly of one bit cell awake at vdd = $vas V: V(Q) against V(QB), one curve per forced node" > butterfly_vdd.txt
alter rfq = 1
dc vfq 0 $vas 0.5m
wrdata butterfly_vdd.txt v(xc.q) v(xc.qb)
destroy all
alter rfq = 1e15
alter rfqb = 1
dc vfqb 0 $vas 0.5m
wrdata butterfly_vdd.txt v(xc.qb) v(xc.q)
destroy all
.endc
.end
