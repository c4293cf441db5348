* Blarik model: hold butterflies of many bit cells
* Each cell of model_hold_cells.spice (written by the model bench, with the run's header and the bit
* cell) holds with both wordlines low, its write bitlines at ground, its read bitline at the supply
* through 20k (the keeper) and cell supply and n-well at the swept supply. Every cell has its own
* draws. One source forces all the Q nodes at once through 1 S while v(gq) is 1, another all the QB
* nodes while v(gqb) is 1; each curve is swept in supply/200 steps and written as a raw file.

vvdd vdd 0 {vret}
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

* forcing sources and their switches
vfq fq 0 0
vfqb fqb 0 0
vgq gq 0 0
vgqb gqb 0 0

.option noopiter klu

.control
set filetype=ascii
let step = 0
foreach supply 0.45 0.6 0.7 0.8
  echo model_hold: butterflies at $supply V
  let step = $supply/200
  alter vvdd dc = $supply
  alter vrbl dc = $supply

  * Q forced, QB read
  alter vgq dc = 1
  alter vgqb dc = 0
  dc vfq 0 $supply $&step
  write model_hold_{$supply}_q.raw
  destroy all

  * QB forced, Q read
  alter vgq dc = 0
  alter vgqb dc = 1
  dc vfqb 0 $supply $&step
  write model_hold_{$supply}_qb.raw
  destroy all
end
.endc
.end
