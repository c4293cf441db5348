* Blarik model: retention leakage of the cells and the always-on periphery
* Sixteen cells (eight holding 0, eight holding 1) on vcell, in retention: wordlines clamped low, write
* bitlines and RBL at ground with the switched periphery off. The always-on periphery on vper: the
* retention controller and switch with RET high and VDDP at 0 V (its worst case), the ISO inverter, the
* RET buffer, the clock gate with CLK low, and the 17 isolation gates. Each supply in 0.45 to 0.8 V
* gets a temperature sweep from -20 to 85 C, written as a raw file.

vcell vdd_cell 0 {vret}
vper vdd_per 0 {vret}
vret ret 0 {vret}
vclk clk 0 0
vvddp vddp 0 0

* cells, each holding node pulled through 1 mS to ground, which takes none of the supply's current
xc0  0 0 0 0 0 vdd_cell vdd_cell 0 bitcell
xc1  0 0 0 0 0 vdd_cell vdd_cell 0 bitcell
xc2  0 0 0 0 0 vdd_cell vdd_cell 0 bitcell
xc3  0 0 0 0 0 vdd_cell vdd_cell 0 bitcell
xc4  0 0 0 0 0 vdd_cell vdd_cell 0 bitcell
xc5  0 0 0 0 0 vdd_cell vdd_cell 0 bitcell
xc6  0 0 0 0 0 vdd_cell vdd_cell 0 bitcell
xc7  0 0 0 0 0 vdd_cell vdd_cell 0 bitcell
xc8  0 0 0 0 0 vdd_cell vdd_cell 0 bitcell
xc9  0 0 0 0 0 vdd_cell vdd_cell 0 bitcell
xc10 0 0 0 0 0 vdd_cell vdd_cell 0 bitcell
xc11 0 0 0 0 0 vdd_cell vdd_cell 0 bitcell
xc12 0 0 0 0 0 vdd_cell vdd_cell 0 bitcell
xc13 0 0 0 0 0 vdd_cell vdd_cell 0 bitcell
xc14 0 0 0 0 0 vdd_cell vdd_cell 0 bitcell
xc15 0 0 0 0 0 vdd_cell vdd_cell 0 bitcell
bh0  0 xc0.q  i = 1m*(0 - v(xc0.q))
bh1  0 xc1.q  i = 1m*(0 - v(xc1.q))
bh2  0 xc2.q  i = 1m*(0 - v(xc2.q))
bh3  0 xc3.q  i = 1m*(0 - v(xc3.q))
bh4  0 xc4.q  i = 1m*(0 - v(xc4.q))
bh5  0 xc5.q  i = 1m*(0 - v(xc5.q))
bh6  0 xc6.q  i = 1m*(0 - v(xc6.q))
bh7  0 xc7.q  i = 1m*(0 - v(xc7.q))
bh8  0 xc8.qb  i = 1m*(0 - v(xc8.qb))
bh9  0 xc9.qb  i = 1m*(0 - v(xc9.qb))
bh10 0 xc10.qb i = 1m*(0 - v(xc10.qb))
bh11 0 xc11.qb i = 1m*(0 - v(xc11.qb))
bh12 0 xc12.qb i = 1m*(0 - v(xc12.qb))
bh13 0 xc13.qb i = 1m*(0 - v(xc13.qb))
bh14 0 xc14.qb i = 1m*(0 - v(xc14.qb))
bh15 0 xc15.qb i = 1m*(0 - v(xc15.qb))

* retention controller and switch
xpc ret iso vddp vdd_per 0 pwrctl

* kit cells of the always-on domain, as in the top level
xib isob iso vdd_per 0 sg13g2_inv_2
xrb reti ret vdd_per 0 sg13g2_buf_4
xg1 s clk iso vdd_per 0 sg13g2_nor2_1
xg2 en ret enb vdd_per 0 sg13g2_nor2_1
xg3 enb s en vdd_per 0 sg13g2_nor2_1
xg4 gclk clk en vdd_per 0 sg13g2_and2_1
xi0  q0  0 isob vdd_per 0 sg13g2_and2_1
xi1  q1  0 isob vdd_per 0 sg13g2_and2_1
xi2  q2  0 isob vdd_per 0 sg13g2_and2_1
xi3  q3  0 isob vdd_per 0 sg13g2_and2_1
xi4  q4  0 isob vdd_per 0 sg13g2_and2_1
xi5  q5  0 isob vdd_per 0 sg13g2_and2_1
xi6  q6  0 isob vdd_per 0 sg13g2_and2_1
xi7  q7  0 isob vdd_per 0 sg13g2_and2_1
xi8  q8  0 isob vdd_per 0 sg13g2_and2_1
xi9  q9  0 isob vdd_per 0 sg13g2_and2_1
xi10 q10 0 isob vdd_per 0 sg13g2_and2_1
xi11 q11 0 isob vdd_per 0 sg13g2_and2_1
xi12 q12 0 isob vdd_per 0 sg13g2_and2_1
xi13 q13 0 isob vdd_per 0 sg13g2_and2_1
xi14 q14 0 isob vdd_per 0 sg13g2_and2_1
xi15 q15 0 isob vdd_per 0 sg13g2_and2_1
xir  rdy 0 isob vdd_per 0 sg13g2_and2_1

.option noopiter klu
.save i(vcell) i(vper) v(iso) v(xpc.sleep) v(xc0.qb) v(xc8.q)

.control
set filetype=ascii
foreach supply 0.45 0.5 0.6 0.7 0.8
  echo model_leak: temperature sweep at $supply V
  alter vcell dc = $supply
  alter vper dc = $supply
  alter vret dc = $supply
  dc temp -20 85 5
  write model_leak_{$supply}.raw
  destroy all
end
.endc
.end
