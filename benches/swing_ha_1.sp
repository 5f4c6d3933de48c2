* swing of sr16_ha_1 over every input vector

* The inputs walk AB = 00 01 00 10 00 11 01 10 01 11 10 11 00, one vector each 2 ns, so
* that every ordered pair of vectors occurs once and every internal node enters each vector
* from the opposite level wherever an input change can do so. COUT is high only at 11 and
* SUM only at 01 and 10. Both are judged 20 ps before each change and at the end.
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

* cell under test, each output loaded with 5 fF and an inverter
xdut a b vgnd vgnd vdut vdut cout sum sr16_ha_1
cc cout 0 5f
cs sum 0 5f
xloadc cout vgnd vgnd vpwr vpwr yc sr16_inv_2
xloads sum vgnd vgnd vpwr vpwr ys sr16_inv_2

.tran 10p 26n

* COUT and SUM at the end of each vector
.meas tran c00a find v(cout) at=1.98n
.meas tran c01a find v(cout) at=3.98n
.meas tran c00b find v(cout) at=5.98n
.meas tran c10a find v(cout) at=7.98n
.meas tran c00c find v(cout) at=9.98n
.meas tran c11a find v(cout) at=11.98n
.meas tran c01b find v(cout) at=13.98n
.meas tran c10b find v(cout) at=15.98n
.meas tran c01c find v(cout) at=17.98n
.meas tran c11b find v(cout) at=19.98n
.meas tran c10c find v(cout) at=21.98n
.meas tran c11c find v(cout) at=23.98n
.meas tran c00d find v(cout) at=25.98n
.meas tran s00a find v(sum) at=1.98n
.meas tran s01a find v(sum) at=3.98n
.meas tran s00b find v(sum) at=5.98n
.meas tran s10a find v(sum) at=7.98n
.meas tran s00c find v(sum) at=9.98n
.meas tran s11a find v(sum) at=11.98n
.meas tran s01b find v(sum) at=13.98n
.meas tran s10b find v(sum) at=15.98n
.meas tran s01c find v(sum) at=17.98n
.meas tran s11b find v(sum) at=19.98n
.meas tran s10c find v(sum) at=21.98n
.meas tran s11c find v(sum) at=23.98n
.meas tran s00d find v(sum) at=25.98n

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

* lowest high and highest low over both outputs, in % of VDD, whether every vector gave the
* right level on both, and the largest supply current
.meas tran high_pct param='100*min(min(min(min(c11a, c11b), min(c11c, s01a)), min(min(s10a, s01b), min(s10b, s01c))), s10c)/vdd'
.meas tran low_pct param='100*max(max(max(max(max(c00a, c01a), max(c00b, c10a)), max(max(c00c, c01b), max(c10b, c01c))), max(max(max(c10c, c00d), max(s00a, s00b)), max(max(s00c, s11a), max(s11b, s11c)))), s00d)/vdd'
.meas tran ok param='(high_pct >= 90) * (low_pct <= 10)'
.meas tran supply_ua param='max(max(max(max(abs(i00a), abs(i01a)), max(abs(i00b), abs(i10a))), max(max(abs(i00c), abs(i11a)), max(abs(i01b), abs(i10b)))), max(max(max(abs(i01c), abs(i11b)), max(abs(i10c), abs(i11c))), abs(i00d)))'

.end
