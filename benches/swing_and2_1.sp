* swing of sr16_and2_1 over every input vector

* The inputs walk AB = 00 01 00 10 00 11 01 10 01 11 10 11 00, one vector each 2 ns, so
* that every ordered pair of vectors occurs once. gdi is low only at 11, and every other
* vector is entered from 11 while 11 is entered from each of them, so the keeper always
* starts from the opposite level. X is judged 20 ps before each change and at the end.
*
* The cell has a supply of its own, and its current is printed at every judge point,
* because a restoring device that fights the pass path still passes a level test
* whenever the pass path wins. supply_ua is the largest of them.

.param step=2n edge=50p

vpwr vpwr 0 {vdd}
vdut vdut 0 {vdd}
vgnd vgnd 0 0

* drivers: sr16_inv_2 fed by ramps of the inverted vector
va a_in 0 pwl(0 {vdd} 6n {vdd} {6n+edge} 0 8n 0 {8n+edge} {vdd} 10n {vdd} {10n+edge} 0
+ 12n 0 {12n+edge} {vdd} 14n {vdd} {14n+edge} 0 16n 0 {16n+edge} {vdd}
+ 18n {vdd} {18n+edge} 0 24n 0 {24n+edge} {vdd})
vb b_in 0 pwl(0 {vdd} 2n {vdd} {2n+edge} 0 4n 0 {4n+edge} {vdd} 10n {vdd} {10n+edge} 0
+ 14n 0 {14n+edge} {vdd} 16n {vdd} {16n+edge} 0 20n 0 {20n+edge} {vdd}
+ 22n {vdd} {22n+edge} 0 24n 0 {24n+edge} {vdd})
xa a_in vgnd vgnd vpwr vpwr a sr16_inv_2
xb b_in vgnd vgnd vpwr vpwr b sr16_inv_2

* cell under test, loaded with 5 fF and an inverter
xdut a b vgnd vgnd vdut vdut x sr16_and2_1
cx x 0 5f
xload x vgnd vgnd vpwr vpwr y sr16_inv_2

.tran 10p 26n

* X at the end of each vector
.meas tran v00a find v(x) at=1.98n
.meas tran v01a find v(x) at=3.98n
.meas tran v00b find v(x) at=5.98n
.meas tran v10a find v(x) at=7.98n
.meas tran v00c find v(x) at=9.98n
.meas tran v11a find v(x) at=11.98n
.meas tran v01b find v(x) at=13.98n
.meas tran v10b find v(x) at=15.98n
.meas tran v01c find v(x) at=17.98n
.meas tran v11b find v(x) at=19.98n
.meas tran v10c find v(x) at=21.98n
.meas tran v11c find v(x) at=23.98n
.meas tran v00d find v(x) at=25.98n

* supply current of the cell at the same points, in uA drawn from VPWR
.meas tran i00a find par('-1e6*i(vdut)') at=1.98n
.meas tran i01a find par('-1e6*i(vdut)') at=3.98n
.meas tran i00b find par('-1e6*i(vdut)') at=5.98n
.meas tran i10a find par('-1e6*i(vdut)') at=7.98n
.meas tran i00c find par('-1e6*i(vdut)') at=9.98n
.meas tran i11a find par('-1e6*i(vdut)') at=11.98n
.meas tran i01b find par('-1e6*i(vdut)') at=13.98n
.meas tran i10b find par('-1e6*i(vdut)') at=15.98n
.meas tran i01c find par('-1e6*i(vdut)') at=17.98n
.meas tran i11b find par('-1e6*i(vdut)') at=19.98n
.meas tran i10c find par('-1e6*i(vdut)') at=21.98n
.meas tran i11c find par('-1e6*i(vdut)') at=23.98n
.meas tran i00d find par('-1e6*i(vdut)') at=25.98n

* lowest high and highest low, in % of VDD, and whether every vector gave the right level
.meas tran high_pct param='100*min(min(v11a, v11b), v11c)/vdd'
.meas tran low_pct param='100*max(max(max(max(v00a, v01a), max(v00b, v10a)), max(max(v00c, v01b), max(v10b, v01c))), max(v10c, v00d))/vdd'
.meas tran ok param='(high_pct >= 90) * (low_pct <= 10)'
.meas tran supply_ua param='max(max(max(max(abs(i00a), abs(i01a)), max(abs(i00b), abs(i10a))), max(max(abs(i00c), abs(i11a)), max(abs(i01b), abs(i10b)))), max(max(abs(i01c), abs(i11b)), max(abs(i10c), abs(i00d))))'

.end
